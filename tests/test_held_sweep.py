# Tests of the held sweep record

import pytest

import held_sweep as hs
from helpers import ROOT

HELD_LINE = (
    "compress_held ff_hot coarse=5.0 cycles=150.0 freq=915000000.0 mode=1.0 ncoarse=4.0 pstart=-38.0 steps=24.0 "
    "stressjob=0.0 vdd=3.0 vddl=1.08 window=50.0: gain_ss_db=19.12, op1db_dbm=9.293, pin1db_dbm=-8.47, "
    "pout_6db_dbm=9.81, drain_swing_6db_v=1.0412, gain_drop_db=3.671, pout_max_dbm=9.9, settle_db=0.0135"
)
FAILED_LINE = (
    "compress ss_cold freq=915000000.0 mode=1.0 stressjob=0.0 vdd=3.6 vddl=1.08: the post of bench compress "
    "exited with 1: compress_post.py: main step 21 (Pin -6.000 dBm) changed -0.2032 dB between its last two "
    "windows; see build/held_sweep/swept/spec"
)
ROW_LINE = "row function_supply, not measured: 4 of 4 runs gave no value: at ff_hot vdd=3.0"


def test_parse_figures_and_failure():
    print("A figure line is read per corner and vddh, a failed job keeps its text, row lines are skipped")
    held = hs.parse("compress_held", "\n".join((HELD_LINE, ROW_LINE)))
    assert set(held) == {("ff_hot", "3.0")}
    assert held[("ff_hot", "3.0")]["op1db_dbm"] == 9.293
    assert held[("ff_hot", "3.0")]["settle_db"] == 0.0135
    swept = hs.parse("compress", "\n".join((HELD_LINE, FAILED_LINE, ROW_LINE)))
    assert set(swept) == {("ss_cold", "3.6")}
    assert swept[("ss_cold", "3.6")].startswith("the post of bench compress exited with 1")
    print(f"  {held[('ff_hot', '3.0')]['op1db_dbm']} dBm held, swept failure kept")


def test_rows_name_every_failure(case, monkeypatch):
    print("Rows: figures of a read job, the post's own message of a failed job, and a job that printed nothing")
    monkeypatch.setattr(hs, "OUT", case.relative_to(ROOT))
    folder = case / "swept" / "spec" / "compress" / "ss_cold_freq_915000000.0_mode_1.0_stressjob_0.0_vdd_3.6_vddl_1.08"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("# notes\ncompress_post.py: main step 21 (Pin -6.000 dBm) changed -0.2032 dB\n")
    outcomes = [("held", "compress_held", HELD_LINE, 60.0), ("swept", "compress", FAILED_LINE, 60.0)]
    table, failures = hs.rows(outcomes)
    cells = {(row[0], row[1], row[3]): row for row in table}
    assert len(table) == 8
    assert cells[("ff_hot", "3.0", "held")][4] == "9.29"
    assert cells[("ff_hot", "3.0", "held")][5] == "3.67"
    assert cells[("ff_hot", "3.0", "held")][-1] == "read"
    assert cells[("ss_cold", "3.6", "swept")][-1] == "failed: main step 21 (Pin -6.000 dBm) changed -0.2032 dB"
    assert cells[("ff_hot", "3.6", "held")][-1] == "failed: no line printed for this job"
    assert failures == 7
    print(f"  {failures} of {len(table)} rows without figures")


def test_rows_missing_figure(case, monkeypatch):
    print("A job that printed figures without settle_db is listed as lacking it")
    monkeypatch.setattr(hs, "OUT", case.relative_to(ROOT))
    line = HELD_LINE.replace(", settle_db=0.0135", "")
    table, failures = hs.rows([("held", "compress_held", line, 1.0), ("swept", "compress", "", 1.0)])
    row = [row for row in table if row[:4] == ["ff_hot", "3.0", "1.08", "held"]][0]
    assert row[-1] == "no settle_db" and row[8] == "none"
    assert failures == 8


SWEPT_SETUP = {"step_cycles": 24, "measure_cycles": 8, "window_cycles": 4, "pin_start_dbm": -42,
               "coarse_steps": 7, "coarse_step_db": 4, "pin_step_db": 1, "steps": 28}


def write_setup(case, label, bench, values):
    folder = case / label / "spec" / bench / "ff_hot_vdd_3.0"
    folder.mkdir(parents=True)
    (folder / "compress_setup.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_sweep_text_from_setup(case, monkeypatch):
    print("The sweep's steps and drive are read from the deck's setup: 28 steps from -42 dBm end at +6 dBm")
    monkeypatch.setattr(hs, "OUT", case.relative_to(ROOT))
    write_setup(case, "swept", "compress", SWEPT_SETUP)
    setup = hs.sweep_setup("swept", "compress")
    assert hs.steps_text(setup) == "24-cycle steps, read over cycles 17 to 24"
    assert hs.drive_text(setup) == "-42 dBm, 7 steps of 4 dB, then 1 dB steps to +6 dBm"
    print(f"  {hs.drive_text(setup)}")


def test_sweep_setup_missing(case, monkeypatch):
    print("A run with no compress_setup.txt must fail")
    monkeypatch.setattr(hs, "OUT", case.relative_to(ROOT))
    with pytest.raises(ValueError, match="no compress_setup.txt"):
        hs.sweep_setup("held", "compress_held")


def test_sweep_setup_garbled(case, monkeypatch):
    print("A setup whose steps line is not a number must fail")
    monkeypatch.setattr(hs, "OUT", case.relative_to(ROOT))
    write_setup(case, "swept", "compress", dict(SWEPT_SETUP, steps="x"))
    with pytest.raises(ValueError, match="no number for"):
        hs.sweep_setup("swept", "compress")
