#!/usr/bin/env python3
# Quiescent drain currents and reference pin

import sys

import numpy as np

import tulip_measure as tm

SETUP_KEYS = ("quiet_start_s", "quiet_stop_s")
DECK = "run.sp"

# Least drain current that shows a half is biased at all
LEAST_DRAIN_A = 1e-4


def quiet_values(wave, start, stop, readings):
    # Return the mean iref voltage and each half's drain current over [start, stop]
    tm.check_span(wave, start, stop)
    keep = (wave.time >= start - tm.JITTER * wave.step) & (wave.time <= stop + tm.JITTER * wave.step)
    if np.count_nonzero(keep) < 2:
        raise tm.MeasureError(f"{wave.path}: fewer than two samples from {start:.4e} to {stop:.4e} s")
    time = wave.time[keep]

    def mean(values):
        kept = values[keep]
        return float(np.sum((kept[1:] + kept[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))

    currents = {half: mean(tm.port_current(wave, reading)) for half, reading in readings.items()}
    return mean(wave["iref"]), currents


def measure(folder):
    setup = tm.read_setup(folder / "startup_setup.txt", SETUP_KEYS)
    start = setup["quiet_start_s"]
    stop = setup["quiet_stop_s"]
    if not stop > start >= 0:
        raise tm.MeasureError(f"the quiet window {start:g} to {stop:g} s is empty")

    # Read each half as the elements outside the core on its drain
    readings = tm.drain_readings(folder / DECK)
    vectors = tuple(vector for reading in readings.values() for vector, _ in reading)

    # Average both modes over the quiet window
    found = {}
    for mode in ("hp", "lp"):
        wave = tm.read_data(folder / f"startup_{mode}.txt", ("iref",) + vectors)
        iref, currents = quiet_values(wave, start, stop, readings)
        tm.note(
            f"{mode}: iref {iref:.4f} V, drain p {currents['p'] * 1e3:.4f} mA, drain n {currents['n'] * 1e3:.4f} mA"
        )
        found[mode] = (iref, currents)

    # Refuse a high-power drain that carries nothing, which can only mean dead probes or a dead bias
    high = found["hp"][1]
    low = found["lp"][1]
    for half, current in high.items():
        if not current > LEAST_DRAIN_A:
            raise tm.MeasureError(f"drain {half} carries {current * 1e3:.4f} mA in high power")

    # Segment A runs alone in low power, and segment B adds the rest in high power
    segment_a = low["p"] + low["n"]
    segment_b = high["p"] + high["n"] - segment_a
    return [
        ("iref_v", found["hp"][0]),
        ("iref_lp_v", found["lp"][0]),
        ("seg_a_ma", segment_a * 1e3),
        ("seg_b_ma", segment_b * 1e3),
    ]


if __name__ == "__main__":
    sys.exit(tm.run(measure))
