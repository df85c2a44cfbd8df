#!/usr/bin/env python3
# Compression and stress figures

import sys

import numpy as np

import tulip_measure as tm
import tulip_netlist as tn

SWEEP_KEYS = (
    "freq_hz",
    "lead_cycles",
    "step_cycles",
    "measure_cycles",
    "pin_start_dbm",
    "coarse_steps",
    "coarse_step_db",
    "pin_step_db",
    "steps",
)

SETUP_KEYS = SWEEP_KEYS + (
    "window_cycles",
    "stress_step_cycles",
    "lp_step_cycles",
    "lp_window_cycles",
    "lp_pin_start_dbm",
    "lp_coarse_steps",
    "lp_coarse_step_db",
    "lp_steps",
    "load_ohm",
    "mode",
    "stress",
)

# Required span of the sweep around the 1 dB point
MARGIN_BELOW_DB = 25.0
MARGIN_ABOVE_DB = 6.0

# Drive past the 1 dB point up to which stress counts, and where the output is read
STRESS_REACH_DB = 6.0

GAIN_LEVEL_DBM = 10.0

# Largest change of a step's output between its last two windows for a figure to be read from it
SETTLED_DB = 0.05

# Rating of the sg13_hv drain junction
# SG13G2 Process Specification, sections 2.4 HV-NMOS (BVNPWhv) and 2.5 HV-PMOS
# (BVPNWhv): junction breakdown of 12 V, a target at 1 mA/cm2 with no minimum.
# The document gives no operating rating for this junction, so the breakdown
# figure is printed beside the peak.
HV_JUNCTION_BREAKDOWN_V = 12.0

MAIN_COLUMNS = ("out", "drain_p", "drain_n", "supply")
DECK = "run.sp"


class Sweep:
    def __init__(self, setup):
        self.freq = tm.positive(setup["freq_hz"], "freq_hz")
        self.lead = setup["lead_cycles"]
        if not self.lead >= 0:
            raise tm.MeasureError(f"lead_cycles must not be negative, not {self.lead:g}")
        self.cycles = tm.positive(setup["step_cycles"], "step_cycles")
        self.window = tm.whole_number(setup["measure_cycles"], "measure_cycles")
        self.steps = tm.whole_number(setup["steps"], "steps")
        coarse_steps = setup["coarse_steps"]
        if coarse_steps != 0:
            coarse_steps = tm.whole_number(coarse_steps, "coarse_steps")
        coarse_db = tm.positive(setup["coarse_step_db"], "coarse_step_db")
        fine_db = tm.positive(setup["pin_step_db"], "pin_step_db")
        if self.window > self.cycles:
            raise tm.MeasureError("measure_cycles exceeds step_cycles")
        if self.steps < 2:
            raise tm.MeasureError("the sweep needs at least two steps")
        index = np.arange(self.steps)
        self.pin = (
            setup["pin_start_dbm"]
            + coarse_db * np.minimum(index, coarse_steps)
            + fine_db * np.maximum(index - coarse_steps, 0)
        )

    def step_end(self, step, cycles=None):
        # Return the end of a step, whose length is cycles (the main sweep's by default)
        cycles = self.cycles if cycles is None else cycles
        return (self.lead + (step + 1) * cycles) / self.freq


def measure_steps(wave, sweep, load):
    # Return Pout and the last sample's index of every step, from the last whole cycles of the step
    pout = []
    ends = []
    for k in range(sweep.steps):
        end = sweep.step_end(k)
        last = int(np.searchsorted(wave.time, end + tm.JITTER * wave.step, "right")) - 1
        if last < 0 or wave.time[last] < end - wave.step * (1 + tm.JITTER):
            raise tm.MeasureError(f"{wave.path} ends at {wave.stop:.6e} s, inside step {k}")

        # End on the last sample of the step so that no edge straddles the next step
        stop = float(wave.time[last])
        start = stop - sweep.window / sweep.freq
        amplitude = abs(tm.phasor(wave, "out", sweep.freq, start, stop))
        try:
            pout.append(tm.power_dbm(amplitude, load))
        except tm.MeasureError:
            raise tm.MeasureError(f"{wave.path}: out has no fundamental in step {k}") from None
        ends.append(last)
    return np.array(pout), ends


def drain_swings(wave, sweep, ends):
    # Return the peak excursion of either drain from vddh over each step's measured cycles
    swings = []
    for last in ends:
        first = int(np.searchsorted(wave.time, wave.time[last] - sweep.window / sweep.freq - tm.JITTER * wave.step))
        swing = max(
            tm.refined_peak(excursion, int(np.argmax(excursion)))
            for excursion in (
                np.abs(wave[name][first : last + 1] - wave["supply"][first : last + 1]) for name in ("drain_p", "drain_n")
            )
        )
        swings.append(swing)
    return np.array(swings)


def settle_changes(wave, sweep, ends, window):
    # Return the output's change in dB from the second-last to the last window of every step
    width = window / sweep.freq
    changes = []
    for k, last in enumerate(ends):
        stop = float(wave.time[last])
        before = abs(tm.phasor(wave, "out", sweep.freq, stop - 2 * width, stop - width))
        after = abs(tm.phasor(wave, "out", sweep.freq, stop - width, stop))
        if not (before > 0 and after > 0):
            raise tm.MeasureError(f"{wave.path}: out has no fundamental in a window of step {k}")
        changes.append(tm.ratio_db(after, before))
    return np.array(changes)


def settle_windows(setup, cycles_key, window_key, measure_cycles):
    # Return the window length, checked against the step and the read span
    window = tm.whole_number(setup[window_key], window_key)
    if 2 * window != measure_cycles:
        raise tm.MeasureError(f"{window_key} must be half the read span of {measure_cycles:g} cycles, not {window}")
    if 2 * window > setup[cycles_key]:
        raise tm.MeasureError(f"two windows of {window} cycles exceed {cycles_key} of {setup[cycles_key]:g}")
    return window


def check_settled(label, pin, changes, last_step):
    # Refuse the figures when a step up to last_step has not settled
    unsettled = [k for k in range(last_step + 1) if not abs(changes[k]) <= SETTLED_DB]
    if unsettled:
        k = unsettled[0]
        raise tm.MeasureError(
            f"{label} step {k} (Pin {pin[k]:.3f} dBm) changed {changes[k]:+.4f} dB between its last two windows, "
            f"more than {SETTLED_DB:g} dB, and {len(unsettled)} of steps 0 to {last_step} are unsettled"
        )
    return float(np.max(np.abs(changes[: last_step + 1])))


def compression_step(label, pin, pout, changes):
    # Return the 1 dB point and the step where the search stops
    # An unsettled step can hide the crossing, so a sweep that never falls 1 dB is checked first.
    try:
        pin1db, op1db = tm.compression_point(pin, pout)
    except tm.MeasureError:
        check_settled(label, pin, changes, len(pin) - 1)
        raise
    gain = pout - pin
    return pin1db, op1db, int(np.flatnonzero(gain <= gain[0] - 1.0)[0])


def check_span(label, pin, pin1db):
    if pin1db - pin[0] < MARGIN_BELOW_DB:
        raise tm.MeasureError(
            f"{label} step 0 is only {pin1db - pin[0]:.2f} dB below the 1 dB point, {MARGIN_BELOW_DB:g} dB needed"
        )
    if pin[-1] - pin1db < MARGIN_ABOVE_DB:
        raise tm.MeasureError(
            f"{label} last step is only {pin[-1] - pin1db:.2f} dB past the 1 dB point, {MARGIN_ABOVE_DB:g} dB needed"
        )


def lp_sweep(setup):
    # Build the LP sweep from its own keys, read over its last two windows
    keys = {
        "step_cycles": "lp_step_cycles",
        "pin_start_dbm": "lp_pin_start_dbm",
        "coarse_steps": "lp_coarse_steps",
        "coarse_step_db": "lp_coarse_step_db",
        "steps": "lp_steps",
    }
    values = {key: setup[keys.get(key, key)] for key in SWEEP_KEYS if key != "measure_cycles"}
    values["measure_cycles"] = 2 * setup["lp_window_cycles"]
    settle_windows(setup, "lp_step_cycles", "lp_window_cycles", values["measure_cycles"])
    return Sweep(values)


def stress_mask(wave, sweep, last_step, cycles):
    # Keep the samples of steps 0 to last_step
    stop = sweep.step_end(last_step, cycles)
    tm.check_span(wave, 0.0, stop)
    return wave.time <= stop + tm.JITTER * wave.step


def step_notes(label, sweep, pout, changes, swing=None):
    for k in range(sweep.steps):
        text = (
            f"{label} step {k:3d}  Pin {sweep.pin[k]:8.3f} dBm  Pout {pout[k]:8.3f} dBm  "
            f"gain {pout[k] - sweep.pin[k]:7.3f} dB  change {changes[k]:+.4f} dB"
        )
        if swing is not None:
            text += f"  drain swing {swing[k]:.4f} V"
        tm.note(text)


def measure(folder):
    setup = tm.read_setup(folder / "compress_setup.txt", SETUP_KEYS)
    sweep = Sweep(setup)
    window = settle_windows(setup, "step_cycles", "window_cycles", sweep.window)
    load = tm.positive(setup["load_ohm"], "load_ohm")
    mode = setup["mode"]
    stress = setup["stress"]
    if mode not in (0.0, 1.0):
        raise tm.MeasureError(f"mode must be 0 or 1, not {mode:g}")
    if stress not in (0.0, 1.0):
        raise tm.MeasureError(f"stress must be 0 or 1, not {stress:g}")
    stress_cycles = tm.positive(setup["stress_step_cycles"], "stress_step_cycles")
    lp = lp_sweep(setup)
    tm.note(
        f"{sweep.steps} steps of {sweep.cycles:g} cycles after {sweep.lead:g}, "
        f"Pin {sweep.pin[0]:.2f} to {sweep.pin[-1]:.2f} dBm, {'high' if mode else 'low'} power mode, "
        f"read over two windows of {window} cycles"
    )

    # Read the netlist and every input
    devices = []
    if stress:
        devices = tm.read_devices(folder / DECK)
        lv = sum(device.family == "lv" for device in devices)
        tm.note(f"{DECK}: {lv} sg13_lv and {len(devices) - lv} sg13_hv devices")
    nets = tuple(tn.probe_nets(devices))
    waves = {"main": tm.read_data(folder / "compress_main.txt", MAIN_COLUMNS + nets)}
    if stress:
        waves["lp"] = tm.read_data(folder / "compress_lp.txt", ("out",) + nets)
        waves["off"] = tm.read_data(folder / "compress_off.txt", nets)
    for label, wave in waves.items():
        tm.note(f"{label}: {wave.path.name}, {len(wave.time)} samples of {wave.step:.4e} s")

    # Measure the drive sweep
    main = waves["main"]
    pout, ends = measure_steps(main, sweep, load)
    changes = settle_changes(main, sweep, ends, window)
    pin = sweep.pin
    gain = pout - pin
    swing = drain_swings(main, sweep, ends)
    step_notes("main", sweep, pout, changes, swing)

    # Measure the LP sweep, printed before any figure is refused
    if stress:
        lp_pout, lp_ends = measure_steps(waves["lp"], lp, load)
        lp_changes = settle_changes(waves["lp"], lp, lp_ends, lp.window // 2)
        step_notes("lp", lp, lp_pout, lp_changes)

    # Find the 1 dB point and check the span of the sweep
    pin1db, op1db, crossing = compression_step("main", pin, pout, changes)
    tm.note(f"1 dB point at Pin {pin1db:.3f} dBm, Pout {op1db:.3f} dBm")
    check_span("main", pin, pin1db)

    # Check every step up to the last one that a figure reads
    # The 1 dB search and the 10 dBm search scan from step 0, and 6 dB past is read between two steps.
    reach = pin1db + STRESS_REACH_DB
    level = np.flatnonzero(pout >= GAIN_LEVEL_DBM)
    last_read = max(crossing, int(np.searchsorted(pin, reach - 1e-9)), int(level[0]) if level.size else sweep.steps - 1)
    settle = check_settled("main", pin, changes, last_read)
    tm.note(f"steps 0 to {last_read} settled within {SETTLED_DB:g} dB, largest change {settle:.4f} dB")

    # Read the output and the drain swing 6 dB past the 1 dB point
    figures = [
        ("gain_ss_db", gain[0]),
        ("op1db_dbm", op1db),
        ("pin1db_dbm", pin1db),
        ("pout_6db_dbm", tm.interpolate(pin, pout, reach)),
        ("drain_swing_6db_v", tm.interpolate(pin, swing, reach)),
    ]

    # Read the gain at 10 dBm output
    read = pout[: last_read + 1]
    gain_level = tm.gain_at_output(read, gain[: last_read + 1], GAIN_LEVEL_DBM)
    if gain_level is not None:
        figures.append(("gain_drop_db", gain[0] - gain_level))
    else:
        tm.note(f"the sweep peaks at {read.max():.3f} dBm, so gain_drop_db is not measured")
    figures.append(("pout_max_dbm", read.max()))
    figures.append(("settle_db", settle))
    if not stress:
        tm.note("no stress runs at this supply")
        return figures

    # Find LP's own 1 dB point from its settled steps
    lp_pin1db, lp_op1db, lp_crossing = compression_step("lp", lp.pin, lp_pout, lp_changes)
    tm.note(f"lp 1 dB point at Pin {lp_pin1db:.3f} dBm, Pout {lp_op1db:.3f} dBm")
    check_span("lp", lp.pin, lp_pin1db)
    lp_settle = check_settled("lp", lp.pin, lp_changes, lp_crossing)
    figures += [
        ("op1db_lp_stress_dbm", lp_op1db),
        ("pin1db_lp_stress_dbm", lp_pin1db),
        ("settle_lp_db", lp_settle),
    ]

    # Collect the stress peaks of every file
    # A small tolerance keeps a step that sits exactly at the limit.
    lp_reach = lp_pin1db + STRESS_REACH_DB
    last_step = int(np.flatnonzero(pin <= reach + 1e-9)[-1])
    lp_last_step = int(np.flatnonzero(lp.pin <= lp_reach + 1e-9)[-1])
    tm.note(f"stress counts steps 0 to {last_step} (Pin up to {reach:.3f} dBm) of main and off")
    tm.note(f"stress counts steps 0 to {lp_last_step} (Pin up to {lp_reach:.3f} dBm) of lp")
    masks = {
        "main": stress_mask(main, sweep, last_step, sweep.cycles),
        "lp": stress_mask(waves["lp"], lp, lp_last_step, lp.cycles),
        "off": stress_mask(waves["off"], sweep, last_step, stress_cycles),
    }
    peaks = {label: tm.stress_peaks(wave, devices, masks[label]) for label, wave in waves.items()}

    for stem, _, _ in tm.STRESS_KINDS:
        worst = max(peaks, key=lambda label: peaks[label][stem].value)
        tm.note(f"{stem}: {peaks[worst][stem].describe()} in {worst}")
        figures.append((f"{stem}_v", peaks[worst][stem].value))
        for label, found in peaks.items():
            tm.note(f"{stem} {label}: {found[stem].describe()}")
            figures.append((f"{stem}_{label}_v", found[stem].value))
    figures.append(("hv_drain_sub_rating_v", HV_JUNCTION_BREAKDOWN_V))
    figures.append(("stress_lv_devices", sum(device.family == "lv" for device in devices)))
    figures.append(("stress_hv_devices", sum(device.family == "hv" for device in devices)))
    return figures


if __name__ == "__main__":
    sys.exit(tm.run(measure))
