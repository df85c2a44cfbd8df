#!/usr/bin/env python3
# Compression and stress figures

import sys

import numpy as np

import tulip_measure as tm

SETUP_KEYS = (
    "freq_hz",
    "step_cycles",
    "measure_cycles",
    "pin_start_dbm",
    "pin_step_db",
    "steps",
    "load_ohm",
    "mode",
)

# Required span of the sweep around the 1 dB point
MARGIN_BELOW_DB = 25.0
MARGIN_ABOVE_DB = 6.0

# Drive past the 1 dB point up to which stress counts
STRESS_REACH_DB = 6.0

GAIN_LEVEL_DBM = 10.0


def measure_steps(wave, freq, period, cycles, steps, load):
    # Return Pout of every step from the last whole cycles of the step
    pout = []
    for k in range(steps):
        end = (k + 1) * period
        last = int(np.searchsorted(wave.time, end + tm.JITTER * wave.step, "right")) - 1
        if last < 0 or wave.time[last] < end - wave.step * (1 + tm.JITTER):
            raise tm.MeasureError(f"{wave.path} ends at {wave.stop:.6e} s, inside step {k}")

        # End on the last sample of the step so that no edge straddles the next step
        stop = float(wave.time[last])
        start = stop - cycles / freq
        amplitude = abs(tm.phasor(wave, "out", freq, start, stop))
        try:
            pout.append(tm.power_dbm(amplitude, load))
        except tm.MeasureError:
            raise tm.MeasureError(f"{wave.path}: out has no fundamental in step {k}") from None
    return np.array(pout)


def stress_mask(wave, period, last_step):
    # Keep the samples of steps 0 to last_step
    tm.check_span(wave, 0.0, (last_step + 1) * period)
    index = tm.step_index(wave.time, period)
    return (index >= 0) & (index <= last_step)


def measure(folder):
    setup = tm.read_setup(folder / "compress_setup.txt", SETUP_KEYS)
    freq = tm.positive(setup["freq_hz"], "freq_hz")
    step_cycles = tm.positive(setup["step_cycles"], "step_cycles")
    cycles = tm.whole_number(setup["measure_cycles"], "measure_cycles")
    steps = tm.whole_number(setup["steps"], "steps")
    pin_step = tm.positive(setup["pin_step_db"], "pin_step_db")
    load = tm.positive(setup["load_ohm"], "load_ohm")
    mode = setup["mode"]
    if mode not in (0.0, 1.0):
        raise tm.MeasureError(f"mode must be 0 or 1, not {mode:g}")
    high_power = mode == 1.0
    if cycles > step_cycles:
        raise tm.MeasureError("measure_cycles exceeds step_cycles")
    if steps < 2:
        raise tm.MeasureError("the sweep needs at least two steps")
    period = step_cycles / freq
    pin = setup["pin_start_dbm"] + pin_step * np.arange(steps)
    tm.note(f"{steps} steps of {period:.4e} s, Pin {pin[0]:.2f} to {pin[-1]:.2f} dBm, "
            f"{'high' if high_power else 'low'} power mode")

    # Read every input
    columns = ("out",) + tm.PROBE_COLUMNS
    waves = {"main": tm.read_data(folder / "compress_main.txt", columns)}
    if high_power:
        waves["lp"] = tm.read_data(folder / "compress_lp.txt", tm.PROBE_COLUMNS)
    waves["off"] = tm.read_data(folder / "compress_off.txt", tm.PROBE_COLUMNS)
    for label, wave in waves.items():
        tm.note(f"{label}: {wave.path.name}, {len(wave.time)} samples of {wave.step:.4e} s")

    # Measure the drive sweep
    pout = measure_steps(waves["main"], freq, period, cycles, steps, load)
    gain = pout - pin
    for k in range(steps):
        tm.note(f"step {k:3d}  Pin {pin[k]:8.3f} dBm  Pout {pout[k]:8.3f} dBm  gain {gain[k]:7.3f} dB")

    # Find the 1 dB point and check the span of the sweep
    pin1db, op1db = tm.compression_point(pin, pout)
    tm.note(f"1 dB point at Pin {pin1db:.3f} dBm, Pout {op1db:.3f} dBm")
    if pin1db - pin[0] < MARGIN_BELOW_DB:
        raise tm.MeasureError(
            f"step 0 is only {pin1db - pin[0]:.2f} dB below the 1 dB point, "
            f"{MARGIN_BELOW_DB:g} dB needed"
        )
    if pin[-1] - pin1db < MARGIN_ABOVE_DB:
        raise tm.MeasureError(
            f"the last step is only {pin[-1] - pin1db:.2f} dB past the 1 dB point, "
            f"{MARGIN_ABOVE_DB:g} dB needed"
        )

    figures = [
        ("gain_ss_db", gain[0]),
        ("op1db_dbm", op1db),
        ("pin1db_dbm", pin1db),
    ]

    # Read the gain at 10 dBm output
    gain_level = tm.gain_at_output(pout, gain, GAIN_LEVEL_DBM)
    if gain_level is not None:
        figures.append(("gain_drop_db", gain[0] - gain_level))
    elif high_power:
        raise tm.MeasureError(f"the sweep peaks at {pout.max():.3f} dBm, short of {GAIN_LEVEL_DBM:g} dBm")
    else:
        tm.note(f"the sweep peaks at {pout.max():.3f} dBm, so gain_drop_db is not measured")
    figures.append(("pout_max_dbm", pout.max()))

    # Collect the stress peaks of every file
    # A small tolerance keeps a step that sits exactly at the limit.
    reach = pin1db + STRESS_REACH_DB
    last_step = int(np.flatnonzero(pin <= reach + 1e-9)[-1])
    tm.note(f"stress counts steps 0 to {last_step} (Pin up to {reach:.3f} dBm) of every run")
    peaks = {label: tm.stress_peaks(wave, stress_mask(wave, period, last_step)) for label, wave in waves.items()}

    for stem, _, _ in tm.STRESS_KINDS:
        worst = max(peaks, key=lambda label: peaks[label][stem].value)
        tm.note(f"{stem}: {peaks[worst][stem].describe()} in {worst}")
        figures.append((f"{stem}_v", peaks[worst][stem].value))
        for label, found in peaks.items():
            tm.note(f"{stem} {label}: {found[stem].describe()}")
            figures.append((f"{stem}_{label}_v", found[stem].value))

    return figures


if __name__ == "__main__":
    sys.exit(tm.run(measure))
