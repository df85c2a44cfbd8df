# Known-answer tests of the quiescent drain currents and the reference pin

import numpy as np
import pytest

from helpers import check_close, expect_failure, measure_ok, split_current, write_data, write_ip, write_setup

SCRIPT = "startup_post.py"
QUIET = (58e-6, 62e-6)


def write_mode(folder, mode, iref, drain_p, drain_n):
    # Hold the quiet window's values from 58 us, after other values that a misplaced window would catch
    time = np.arange(6201) * 10e-9
    quiet = time >= QUIET[0] - 1e-12
    ripple = 0.02 * np.sin(2 * np.pi * 5e6 * time)
    columns = {"iref": np.where(quiet, iref, 2 * iref) + 0.001 * ripple}
    for half, current in (("p", drain_p), ("n", drain_n)):
        columns.update(split_current(np.where(quiet, current, 0.5 * current) * (1 + ripple), half, time, 1e6))
    write_data(folder / f"startup_{mode}.txt", time, columns)


def write_startup(folder, hp=(0.42, 8.8e-3, 8.7e-3), lp=(0.41, 2.8e-3, 2.9e-3)):
    write_setup(folder / "startup_setup.txt", {"quiet_start_s": QUIET[0], "quiet_stop_s": QUIET[1]})
    write_ip(folder)
    write_mode(folder, "hp", *hp)
    write_mode(folder, "lp", *lp)


def test_startup_known_answer(case):
    print("HP drains 8.8 and 8.7 mA, LP drains 2.8 and 2.9 mA, iref 0.42 V in HP and 0.41 V in LP")
    write_startup(case)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "iref_v", 0.42, 1e-4)
    check_close(figures, "iref_lp_v", 0.41, 1e-4)
    check_close(figures, "seg_a_ma", 5.7, 1e-3)
    check_close(figures, "seg_b_ma", 17.5 - 5.7, 1e-3)


def test_startup_modes_swapped(case):
    print("Segment B reads negative when LP draws more than HP")
    write_startup(case, hp=(0.42, 2.8e-3, 2.9e-3), lp=(0.41, 8.8e-3, 8.7e-3))
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "seg_a_ma", 17.5, 1e-3)
    check_close(figures, "seg_b_ma", 5.7 - 17.5, 1e-3)


@pytest.mark.parametrize("half", ["p", "n"])
def test_startup_dead_drain(case, half):
    print(f"A high-power drain {half} that carries nothing must fail")
    currents = {"p": 8.8e-3, "n": 8.7e-3}
    currents[half] = 0.0
    write_startup(case, hp=(0.42, currents["p"], currents["n"]))
    expect_failure(SCRIPT, case, f"drain {half} carries")


@pytest.mark.parametrize("name", ["startup_hp.txt", "startup_lp.txt", "startup_setup.txt"])
def test_startup_missing_file(case, name):
    print(f"A missing {name} must fail")
    write_startup(case)
    (case / name).unlink()
    expect_failure(SCRIPT, case, "missing")


def test_startup_short_run(case):
    print("A transient that ends before the quiet window does must fail")
    write_startup(case)
    path = case / "startup_lp.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-100]))
    expect_failure(SCRIPT, case, "short of")
