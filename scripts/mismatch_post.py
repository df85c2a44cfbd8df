#!/usr/bin/env python3
# Imbalance and second harmonic figures

import sys

import tulip_measure as tm

SETUP_KEYS = ("freq1_hz", "freq2_hz", "measure_cycles", "load_ohm")
VOLTAGES = ("out", "vp", "vn")

# Settling is the amplitude change between the two blocks of 8 cycles before the window
SETTLE_CYCLES = 8

DECK = "run.sp"


def measure_file(path, freq, cycles, load, readings):
    vectors = tuple(vector for reading in readings.values() for vector, _ in reading)
    wave = tm.read_data(path, VOLTAGES + vectors)
    for half, reading in readings.items():
        wave.columns[f"i{half}"] = tm.port_current(wave, reading)
    start, stop = wave.stop - cycles / freq, wave.stop
    tm.note(f"{path.name}: {len(wave.time)} samples, window {start:.6e} to {stop:.6e} s")

    # Take the fundamentals and the second harmonic of out
    names = VOLTAGES + ("ip", "in")
    amplitude = {name: abs(tm.phasor(wave, name, freq, start, stop)) for name in names}
    second = abs(tm.phasor(wave, "out", 2 * freq, start, stop))
    for name in names:
        if not amplitude[name] > 0:
            raise tm.MeasureError(f"{path}: {name} has no fundamental")
    if not second > 0:
        raise tm.MeasureError(f"{path}: out has no second harmonic")

    # Check how far the amplitudes still move just before the window
    settle = max(tm.settle_change(wave, name, freq, start, SETTLE_CYCLES, 2) for name in ("out", "ip", "in"))

    return {
        "pout_dbm": tm.power_dbm(amplitude["out"], load),
        "hd2_dbc": tm.ratio_db(second, amplitude["out"]),
        "imbalance_db": tm.ratio_db(amplitude["ip"], amplitude["in"]),
        "pin_ratio_db": tm.ratio_db(amplitude["vp"], amplitude["vn"]),
        "settle_db": settle,
    }


def measure(folder):
    setup = tm.read_setup(folder / "mismatch_setup.txt", SETUP_KEYS)
    freqs = [tm.positive(setup[key], key) for key in ("freq1_hz", "freq2_hz")]
    cycles = tm.whole_number(setup["measure_cycles"], "measure_cycles")
    load = tm.positive(setup["load_ohm"], "load_ohm")
    suffixes = [f"_{round(freq / 1e6)}" for freq in freqs]
    if suffixes[0] == suffixes[1]:
        raise tm.MeasureError(f"freq1_hz and freq2_hz both round to {suffixes[0][1:]} MHz")

    # Read each half as the elements outside the core on its drain
    readings = tm.drain_readings(folder / DECK)
    for half, reading in readings.items():
        tm.note(f"half {half}: " + " ".join(f"{'+' if sign > 0 else '-'}{vector}" for vector, sign in reading))

    # Measure both files before printing
    results = []
    for index, (freq, suffix) in enumerate(zip(freqs, suffixes), 1):
        found = measure_file(folder / f"mismatch_f{index}.txt", freq, cycles, load, readings)
        tm.note(
            f"{freq / 1e6:.0f} MHz: Pout {found['pout_dbm']:.3f} dBm, HD2 {found['hd2_dbc']:.2f} dBc, "
            f"imbalance {found['imbalance_db']:+.4f} dB, pin ratio {found['pin_ratio_db']:+.4f} dB, "
            f"settling {found['settle_db']:.4f} dB"
        )
        results.append(found)

    figures = [
        (f"{name}{suffix}", value)
        for found, suffix in zip(results, suffixes)
        for name, value in found.items()
    ]
    figures += [
        ("hd2_dbc", max(found["hd2_dbc"] for found in results)),
        ("imbalance_db", results[1]["imbalance_db"]),
        ("pin_ratio_db", results[1]["pin_ratio_db"]),
        ("settle_db", max(found["settle_db"] for found in results)),
    ]
    return figures


if __name__ == "__main__":
    sys.exit(tm.run(measure))
