# Tests of the model figures table

import subprocess
import sys

import pytest

from helpers import CASES, SCRIPTS

import model_table

LOG = (CASES / "model_command.log").read_text()


def write_run(folder, shifts):
    # Write one log a corner, each with its gain error shifted by a known step
    for corner, shift in shifts.items():
        (folder / corner).mkdir()
        text = LOG.replace("gain_error_db = 0.000918693", f"gain_error_db = {0.000918693 + shift:.9g}")
        (folder / corner / "command.log").write_text(text)


def test_columns_follow_the_corners(case):
    print("Five corners with unequal gain errors land in their own columns")
    shifts = {"tt": 0.0, "ss_cold": 0.1, "ss_hot": -0.2, "ff_cold": 0.3, "ff_hot": -0.4}
    write_run(case, shifts)
    text = model_table.markdown(model_table.read_run(case))
    print(text)
    lines = text.splitlines()
    assert lines[0] == "| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |"
    assert lines[2] == ("| Model gain less transistor gain, larger error of 868 and 915 MHz "
                        "| +0.0009 | +0.1009 | -0.1991 | +0.3009 | -0.3991 | dB |")
    assert "| Model output 1 dB compression point, HP | 12.62 |" in text
    assert "| Model two-tone IM3, HP, 4 dBm a tone | -41.76 |" in text


def test_list_table(case):
    print("The rst table has a header row and one row a figure, seven cells each")
    write_run(case, dict.fromkeys(model_table.CORNERS, 0.0))
    lines = model_table.list_table(model_table.read_run(case)).splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("   * -")]
    assert len(starts) == len(model_table.ROWS) + 1
    assert all(later - earlier == 7 for earlier, later in zip(starts, starts[1:]))
    assert lines[starts[1] + 1] == "     - +0.0009"


def test_missing_corner_fails(case):
    print("A run without ff_hot must fail")
    write_run(case, {"tt": 0.0, "ss_cold": 0.0, "ss_hot": 0.0, "ff_cold": 0.0})
    done = subprocess.run([sys.executable, str(SCRIPTS / "model_table.py"), str(case)], capture_output=True, text=True)
    print(f"  exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert "ff_hot" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("old, new, says", [
    ("im3_dbc = -41.7567", "im3_dbc = -41.75.67", "not a number"),
    ("im3_dbc = -41.7567", "im3 = -41.7567", "no im3_dbc"),
    ("psat_hp_dbm = 16.377", "psat_hp_dbm = 16.377\npsat_hp_dbm = 16.4", "printed twice"),
])
def test_garbled_log_fails(case, old, new, says):
    print(f"A log with {new!r} must fail")
    path = case / "command.log"
    assert old in LOG
    path.write_text(LOG.replace(old, new))
    with pytest.raises(SystemExit) as caught:
        model_table.read_corner(path)
    print(f"  refused: {caught.value}")
    assert says in str(caught.value)
