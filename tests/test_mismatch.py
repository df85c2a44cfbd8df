# Known-answer tests of the imbalance, settling and second-harmonic figures

import numpy as np
import pytest

from helpers import (
    IP_CELLS,
    LOAD,
    amplitude_to_dbm,
    check_close,
    expect_failure,
    measure_ok,
    split_current,
    write_data,
    write_ip,
    write_setup,
)

SCRIPT = "mismatch_post.py"
CYCLES = 16
STARTUP_CYCLES = 23


def write_mismatch_file(path, freq, out=0.7, hd2_dbc=-50.0, ip=0.01, in_=0.01, vp=1.0, vn=1.0, drift=None):
    # Precede the window with cycles of other amplitudes to catch a misplaced window
    # drift = (name, dB) scales one signal by that much in the block just before the window.
    samples_per_cycle = 40.3
    step = 1 / (freq * samples_per_cycle)
    time = np.arange(int((CYCLES + STARTUP_CYCLES) * samples_per_cycle) + 1) * step
    cycle = (time[-1] - time) * freq
    settled = cycle < CYCLES + 16.5
    scale = np.where(settled, 1.0, 1.7)
    skew = np.where(settled, 1.0, 1.3)
    bump = {name: np.ones(len(time)) for name in ("out", "ip", "in")}
    if drift:
        name, change = drift
        bump[name] = np.where((cycle >= CYCLES) & (cycle < CYCLES + 8), 10 ** (change / 20), 1.0)
    phase = 2 * np.pi * freq * time
    second = out * 10 ** (hd2_dbc / 20)
    port_p = bump["ip"] * scale * skew * ip * np.cos(phase + 0.3)
    port_n = -bump["in"] * scale * in_ * np.cos(phase + 0.3)
    columns = {
        "out": 0.05 + bump["out"] * scale * (out * np.cos(phase + 0.2) + second * np.cos(2 * phase + 0.9)),
        "vp": 1.2 + scale * vp * np.cos(phase - 0.1),
        "vn": 1.2 - scale * skew * vn * np.cos(phase - 0.1),
        **split_current(port_p, "p", time, freq),
        **split_current(port_n, "n", time, freq),
    }
    write_data(path, time, columns)


def write_mismatch(folder, first=None, second=None):
    write_setup(
        folder / "mismatch_setup.txt",
        {"freq1_hz": 868e6, "freq2_hz": 915e6, "measure_cycles": CYCLES, "load_ohm": LOAD},
    )
    write_ip(folder)
    write_mismatch_file(folder / "mismatch_f1.txt", 868e6, **(first or {}))
    write_mismatch_file(folder / "mismatch_f2.txt", 915e6, **(second or {}))


# Imbalance

def test_imbalance_balanced(case):
    print("Balanced halves read 0 dB, with out at 0.7 V and the pins 1.5 dB apart")
    pins = {"vn": 10 ** (1.5 / 20)}
    write_mismatch(case, pins, pins)
    figures = measure_ok(SCRIPT, case)
    for suffix in ("_868", "_915", ""):
        check_close(figures, f"imbalance_db{suffix}", 0.0, 0.01)
        check_close(figures, f"pin_ratio_db{suffix}", -1.5, 0.002)
        check_close(figures, f"settle_db{suffix}", 0.0, 1e-3)
    for suffix in ("_868", "_915"):
        check_close(figures, f"pout_dbm{suffix}", amplitude_to_dbm(0.7), 0.005)


@pytest.mark.parametrize(
    "half, expected", [("ip", 0.172), ("in_", -0.172)], ids=["ip", "in"]
)
def test_imbalance_two_percent(case, half, expected):
    print(f"A 2 percent larger {half.rstrip('_')} reads {expected:+.3f} dB")
    write_mismatch(case, None, {half: 0.0102})
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "imbalance_db_915", expected, 0.002)
    check_close(figures, "imbalance_db", expected, 0.002)
    check_close(figures, "imbalance_db_868", 0.0, 0.01)

    print("  the same offset at 868 MHz only leaves imbalance_db at 0")
    write_mismatch(case, {half: 0.0102}, None)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "imbalance_db_868", expected, 0.002)
    check_close(figures, "imbalance_db", 0.0, 0.01)


def test_element_on_drain_without_column(case):
    print("A shunt MIM added on the p drain, whose current the bench does not write, must fail")
    write_mismatch(case)
    write_ip(case, cells=IP_CELLS.replace("XLt cm vss vss coil l=0.5n", "XLt cm vss vss coil l=0.5n\nXSp dp vss cap_cmim w=5u l=5u"))
    expect_failure(SCRIPT, case, "lacks column @r.xdut.xomatch.xsp.r1[i]")


# Settling

@pytest.mark.parametrize("name", ["out", "ip", "in"])
def test_settle_each_signal(case, name):
    print(f"{name} 0.01 dB higher in the 8 cycles before the window, at 915 MHz only")
    write_mismatch(case, None, {"drift": (name, 0.01)})
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "settle_db_915", 0.01, 2e-4)
    check_close(figures, "settle_db_868", 0.0, 2e-4)
    check_close(figures, "settle_db", 0.01, 2e-4)


@pytest.mark.parametrize("first, second", [(0.004, -0.02), (-0.02, 0.004)])
def test_settle_worst_of(case, first, second):
    print(f"Drifts of {first} dB at 868 MHz and {second} dB at 915 MHz")
    write_mismatch(case, {"drift": ("ip", first)}, {"drift": ("in", second)})
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "settle_db_868", abs(first), 2e-4)
    check_close(figures, "settle_db_915", abs(second), 2e-4)
    check_close(figures, "settle_db", 0.02, 2e-4)


# Second harmonic

@pytest.mark.parametrize("worse", ["868", "915"])
def test_hd2_worst_of(case, worse):
    levels = {"868": -55.0, "915": -55.0}
    levels[worse] = -40.0
    print(f"HD2 of {levels['868']} dBc at 868 MHz and {levels['915']} dBc at 915 MHz")
    write_mismatch(case, {"hd2_dbc": levels["868"]}, {"hd2_dbc": levels["915"]})
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "hd2_dbc_868", levels["868"], 0.05)
    check_close(figures, "hd2_dbc_915", levels["915"], 0.05)
    check_close(figures, "hd2_dbc", -40.0, 0.05)
