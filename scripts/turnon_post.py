#!/usr/bin/env python3
# Turn-on and mode-change figures

import math
import sys

import numpy as np

import tulip_measure as tm
import tulip_netlist as tn

SETUP_KEYS = (
    "freq_hz",
    "lead_cycles",
    "hold_cycles",
    "mode_hold_s",
    "supply_hold_cycles",
    "pin_dbm",
    "load_ohm",
)
DECK = "run.sp"

COLUMNS = ("out", "drain_p", "drain_n", "supply", "line_a", "line_b", "gate_a", "gate_b", "shunt_gate")
BIAS_COLUMNS = ("line_a", "line_b", "gate_a", "gate_b", "shunt_gate")

# Stress kinds that the turn-on rows judge
STEMS = ("lv_peak", "hv_gate_peak", "hv_vds_peak")

# Steady window and settling band of the output
STEADY_CYCLES = 20
SETTLE_DB = 0.1

# Bias check over the end of the lead
# The drive starts from the operating point, so the bias must sit still before it.
# A larger drift means a failed operating point or a bias still moving.
LEAD_CHECK_CYCLES = 8
LEAD_DRIFT_V = 5e-3

# sg13_hv drain-source rating, the limit of the stress_hv_drain row
HV_VDS_RATING_V = 3.6

# Lower supplies of the short HP holds, and how far the chip's vddh may sit from them
SUPPLY_HOLDS = {"3v0": 3.0, "3v3": 3.3}
SUPPLY_TOLERANCE_V = 0.05


class Case:
    def __init__(self, label, wave, switch, cycles, keep):
        self.label = label
        self.wave = wave
        self.switch = switch
        self.cycles = cycles
        self.keep = keep


def read_replicas(path):
    # Return the replica waveform and its net names, every column after time
    lines = tm.read_lines(path)
    names = lines[0][1].split()[1:]
    if not names:
        raise tm.MeasureError(f"{path} holds no replica column")
    return tm.read_data(path, tuple(names)), names


def cycle_amplitudes(wave, freq, start, cycles):
    # Return the output's fundamental amplitude in each whole cycle from start
    tm.check_span(wave, start, start + cycles / freq)
    period = 1 / freq
    return np.array(
        [abs(tm.phasor(wave, "out", freq, start + k * period, start + (k + 1) * period)) for k in range(cycles)]
    )


def settling(label, amplitude, freq):
    # Return (steady amplitude, settling time) of per-cycle amplitudes after a switch
    if len(amplitude) < STEADY_CYCLES + 1:
        raise tm.MeasureError(f"{label}: {len(amplitude)} cycles, more than {STEADY_CYCLES} needed")
    steady = float(np.mean(amplitude[-STEADY_CYCLES:]))
    if not steady > 0:
        raise tm.MeasureError(f"{label}: the output has no fundamental at its end")

    # Count a cycle without output as outside the band
    with np.errstate(divide="ignore"):
        deviation = 20 * np.log10(np.maximum(amplitude, 0) / steady)
    outside = np.flatnonzero(~(np.abs(deviation) <= SETTLE_DB))

    # Refuse a case whose steady window itself leaves the band
    if outside.size and outside[-1] >= len(amplitude) - STEADY_CYCLES:
        wander = float(np.max(np.abs(deviation[-STEADY_CYCLES:])))
        raise tm.MeasureError(
            f"{label}: the output is not settled within {SETTLE_DB:g} dB over its last {STEADY_CYCLES} cycles "
            f"(up to {wander:.3f} dB from their mean)"
        )
    cycles = int(outside[-1]) + 1 if outside.size else 0
    return steady, cycles / freq


def window_mask(wave, start, stop):
    slack = tm.JITTER * wave.step
    return (wave.time >= start - slack) & (wave.time <= stop + slack)


def check_lead(label, wave, replica, names, freq, lead):
    # Fail a run whose bias still moves before the drive starts
    stop = lead / freq
    start = stop - LEAD_CHECK_CYCLES / freq
    tm.check_span(wave, start, stop)
    keep = window_mask(wave, start, stop)
    drifts = {name: np.ptp(wave[name][keep]) for name in BIAS_COLUMNS}
    drifts.update({name: np.ptp(replica[name][keep]) for name in names})
    worst = max(drifts, key=drifts.get)
    tm.note(
        f"{label}: bias over the lead's last {LEAD_CHECK_CYCLES} cycles moves at most "
        f"{drifts[worst] * 1e3:.4f} mV ({worst}), lines {wave['line_a'][keep].mean():.4f} and "
        f"{wave['line_b'][keep].mean():.4f} V"
    )
    if not drifts[worst] <= LEAD_DRIFT_V:
        raise tm.MeasureError(
            f"{label}: {worst} moves {drifts[worst] * 1e3:.3f} mV before the drive starts, "
            f"so the bias has not settled"
        )


def bound_swing(wave, replica, names, freq, stop):
    # Return the peak drain excursion from vddh and the swing that the rating allows, over the last cycles
    start = stop - STEADY_CYCLES / freq
    tm.check_span(wave, start, stop)
    keep = window_mask(wave, start, stop)
    swing = max(
        tm.refined_peak(excursion, int(np.argmax(excursion)))
        for excursion in (np.abs(wave[name][keep] - wave["supply"][keep]) for name in ("drain_p", "drain_n"))
    )
    supply = float(np.mean(wave["supply"][keep]))
    sources = {name: float(np.mean(replica[name][keep])) for name in names}
    lowest = min(sources, key=sources.get)
    rating = HV_VDS_RATING_V - supply + sources[lowest]
    return swing, rating, supply, lowest, sources[lowest]


def measure(folder):
    setup = tm.read_setup(folder / "turnon_setup.txt", SETUP_KEYS)
    freq = tm.positive(setup["freq_hz"], "freq_hz")
    lead = tm.whole_number(setup["lead_cycles"], "lead_cycles")
    hold = tm.whole_number(setup["hold_cycles"], "hold_cycles")
    supply_hold = tm.whole_number(setup["supply_hold_cycles"], "supply_hold_cycles")
    mode_hold = tm.positive(setup["mode_hold_s"], "mode_hold_s")
    load = tm.positive(setup["load_ohm"], "load_ohm")
    pin = setup["pin_dbm"]
    if lead < LEAD_CHECK_CYCLES:
        raise tm.MeasureError(f"lead_cycles is {lead}, at least {LEAD_CHECK_CYCLES} needed")
    mode_cycles = int(math.floor(mode_hold * freq + 1e-6))
    tm.note(
        f"drive {pin:.3f} dBm at {freq / 1e6:.1f} MHz after a lead of {lead} cycles, held {hold} cycles, "
        f"then {mode_cycles} cycles after the change to HP"
    )

    # Read the netlist and every input
    devices = tm.read_devices(folder / DECK)
    lv = sum(device.family == "lv" for device in devices)
    tm.note(f"{DECK}: {lv} sg13_lv and {len(devices) - lv} sg13_hv devices")
    nets = tuple(tn.probe_nets(devices))
    runs = {}
    for label in ("hp", "lp", *SUPPLY_HOLDS):
        columns = COLUMNS + (nets if label in ("hp", "lp") else ())
        wave = tm.read_data(folder / f"turnon_{label}.txt", columns)
        replica, names = read_replicas(folder / f"turnon_{label}_replica.txt")
        if len(replica.time) != len(wave.time) or np.any(np.abs(replica.time - wave.time) > tm.JITTER * wave.step):
            raise tm.MeasureError(f"{replica.path.name} and {wave.path.name} differ in their time axes")
        runs[label] = (wave, replica, names)
        tm.note(f"{label}: {wave.path.name}, {len(wave.time)} samples of {wave.step:.4e} s, replicas {' '.join(names)}")

    # Check that the bias has settled before each drive
    for label, (wave, replica, names) in runs.items():
        check_lead(label, wave, replica, names, freq, lead)

    # Split the LP run at the change to HP
    drive = lead / freq
    edge = (lead + hold) / freq
    hp = runs["hp"][0]
    lp = runs["lp"][0]
    cases = (
        Case("hp", hp, drive, hold, np.ones(len(hp.time), dtype=bool)),
        Case("lp", lp, drive, hold, lp.time <= edge + tm.JITTER * lp.step),
        Case("mode", lp, edge, mode_cycles, lp.time >= edge - tm.JITTER * lp.step),
    )

    # Settle and stress of every case
    figures = [("turnon_pin_dbm", pin)]
    peaks = {}
    for case in cases:
        amplitude = cycle_amplitudes(case.wave, freq, case.switch, case.cycles)
        steady, settle = settling(case.label, amplitude, freq)
        pout = tm.power_dbm(steady, load)
        peaks[case.label] = tm.stress_peaks(case.wave, devices, case.keep)
        tm.note(
            f"{case.label}: output {pout:.3f} dBm, settled within {SETTLE_DB:g} dB after {settle * 1e9:.2f} ns "
            f"({settle * freq:.0f} cycles), first cycle {tm.power_dbm(max(amplitude[0], 1e-30), load):.2f} dBm"
        )
        for stem in STEMS + ("hv_drain_sub_peak",):
            tm.note(f"{stem} {case.label}: {peaks[case.label][stem].describe()}")
        figures.append((f"turnon_settle_{case.label}_ns", settle * 1e9))
        figures.append((f"turnon_pout_{case.label}_dbm", pout))

    # Worst of every stress kind over the cases
    for stem in STEMS:
        worst = max(peaks, key=lambda label: peaks[label][stem].value)
        tm.note(f"{stem}: {peaks[worst][stem].describe()} in {worst}")
        figures.append((f"turnon_{stem}_v", peaks[worst][stem].value))
        for label, found in peaks.items():
            figures.append((f"turnon_{stem}_{label}_v", found[stem].value))

    # Bound's swing against the rating, at the end of each HP hold
    holds = [("", runs["hp"], hold)] + [(f"_{label}", runs[label], supply_hold) for label in SUPPLY_HOLDS]
    for suffix, (wave, replica, names), cycles in holds:
        label = suffix[1:] or "hp"
        if suffix:
            # Hold the figure only to a settled end, as the main cases
            _, settle = settling(label, cycle_amplitudes(wave, freq, drive, cycles), freq)
            tm.note(
                f"{label}: output settled within {SETTLE_DB:g} dB after {settle * 1e9:.2f} ns "
                f"({settle * freq:.0f} of {cycles} cycles)"
            )
            figures.append((f"turnon_settle{suffix}_ns", settle * 1e9))
        swing, rating, supply, lowest, source = bound_swing(wave, replica, names, freq, drive + cycles / freq)
        if suffix and abs(supply - SUPPLY_HOLDS[label]) > SUPPLY_TOLERANCE_V:
            raise tm.MeasureError(f"{label}: vddh is {supply:.4f} V, not {SUPPLY_HOLDS[label]:g} V")
        tm.note(
            f"{label}: vddh {supply:.4f} V, cascode source at cut-off {source:.4f} V ({lowest}), "
            f"drain swing {swing:.4f} V against {rating:.4f} V"
        )
        figures.append((f"bound_swing{suffix}_v", swing))
        figures.append((f"rating_swing{suffix}_v", rating))
    return figures


if __name__ == "__main__":
    sys.exit(tm.run(measure))
