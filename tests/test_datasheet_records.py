# Known-answer tests of the datasheet records

from pathlib import Path

import numpy as np
import pytest

from helpers import CASES, LOAD, write_data, write_setup

import datasheet_records as dr
import tulip_measure as tm
from test_compress import Rapp

FREQ = 915e6
SAMPLES_PER_CYCLE = 24.37
LEAD_CYCLES = 3
STEP_CYCLES = 6
MEASURE_CYCLES = 4
PIN_START = -30.0
COARSE_STEPS = 2
COARSE_DB = 3.0
STEPS = 36

HIGH = Rapp(gain_db=20.0, op1db_dbm=12.0)
LOW = Rapp(gain_db=9.0, op1db_dbm=3.0)


def synthetic_wave(values, samples_per_cycle=SAMPLES_PER_CYCLE, cycles=10):
    step = 1 / (FREQ * samples_per_cycle)
    time = np.arange(int(cycles * samples_per_cycle) + 1) * step
    return tm.Waveform(Path("synthetic"), time, step, {"x": values(time)})


# Power sweep files

def sweep_pin():
    index = np.arange(STEPS)
    return PIN_START + COARSE_DB * np.minimum(index, COARSE_STEPS) + np.maximum(index - COARSE_STEPS, 0)


def supply_power(step):
    # Watts of each supply in a step, vddh rising with the step and vddl nearly flat
    return 0.02 + 0.002 * step, 0.0035 + 0.00001 * step


def write_power(folder, rapp, label, drift_step=None, drift_w=0.0):
    # drift_step ramps vddh's power by drift_w across the measured cycles of that step
    step = 1 / (FREQ * SAMPLES_PER_CYCLE)
    stop = (LEAD_CYCLES + STEPS * STEP_CYCLES) / FREQ
    time = np.arange(int(stop / step) + 1) * step
    index = np.clip(np.floor((time * FREQ - LEAD_CYCLES) / STEP_CYCLES).astype(int), 0, STEPS - 1)
    phase = 2 * np.pi * FREQ * time
    amplitude = rapp.output(sweep_pin())
    pvddh, pvddl = supply_power(index)
    pvddh = pvddh + 0.01 * np.cos(2 * phase + 0.3)
    if drift_step is not None:
        end = (LEAD_CYCLES + (drift_step + 1) * STEP_CYCLES) / FREQ
        span = MEASURE_CYCLES / FREQ
        inside = (index == drift_step) & (time >= end - span)
        pvddh = pvddh + np.where(inside, drift_w * ((time - (end - span)) / span - 0.5), 0.0)
    columns = {
        "out": 0.01 + amplitude[index] * np.cos(phase + 0.4),
        "pvddh": pvddh,
        "pvddl": pvddl + 0.0001 * np.cos(phase),
    }
    write_data(folder / f"sheet_power_{label}.txt", time, columns)


def write_power_setup(folder):
    write_setup(folder / "sheet_power_setup.txt", {
        "freq_hz": FREQ,
        "lead_cycles": LEAD_CYCLES,
        "step_cycles": STEP_CYCLES,
        "measure_cycles": MEASURE_CYCLES,
        "pin_start_dbm": PIN_START,
        "coarse_steps": COARSE_STEPS,
        "coarse_step_db": COARSE_DB,
        "pin_step_db": 1.0,
        "steps": STEPS,
        "load_ohm": LOAD,
    })


def write_sweeps(folder, **drift):
    write_power_setup(folder)
    write_power(folder, HIGH, "hp", **drift)
    write_power(folder, LOW, "lp")


def expect_error(call, reason):
    with pytest.raises(tm.MeasureError) as caught:
        call()
    print(f"  refused: {caught.value}")
    assert reason.lower() in str(caught.value).lower()


# Window mean

@pytest.mark.parametrize("samples_per_cycle", [32, 23.37])
def test_window_mean_of_a_ramp(samples_per_cycle):
    print(f"Mean of 2 + 3e8*t over a window off the sample grid, {samples_per_cycle} samples a cycle")
    wave = synthetic_wave(lambda time: 2 + 3e8 * time, samples_per_cycle)
    start, stop = wave.start + 1.37 * wave.step, wave.stop - 2.61 * wave.step
    found = dr.window_mean(wave, "x", start, stop)
    expected = 2 + 3e8 * (start + stop) / 2
    print(f"  {found:.9f}, expected {expected:.9f}")
    assert abs(found - expected) < 1e-9


def test_window_mean_drops_the_carrier():
    print("Mean of 0.05 + 0.4*cos over 7 whole cycles with edges off the grid")
    wave = synthetic_wave(lambda time: 0.05 + 0.4 * np.cos(2 * np.pi * FREQ * time + 0.8))
    stop = wave.stop - 0.43 * wave.step
    found = dr.window_mean(wave, "x", stop - 7 / FREQ, stop)
    print(f"  {found:.6f}, expected 0.05")
    assert abs(found - 0.05) < 1e-4


@pytest.mark.parametrize("edges", [(-1.0, 5.0), (2.0, 11.0), (4.0, 4.0), (5.0, 3.0)])
def test_window_mean_refuses_bad_windows(edges):
    print(f"Window of cycles {edges} on a 10-cycle wave must fail")
    wave = synthetic_wave(lambda time: np.ones(len(time)))
    expect_error(lambda: dr.window_mean(wave, "x", edges[0] / FREQ, edges[1] / FREQ), "window")


# Power sweeps

def test_step_powers_known_answer(case):
    print("Rapp stage of 20 dB and OP1dB 12 dBm, vddh power 20 mW plus 2 mW a step, rippling at 2f")
    write_power_setup(case)
    write_power(case, HIGH, "hp")
    sweep, load = dr.sweep_setup(case / "sheet_power_setup.txt")
    wave = tm.read_data(case / "sheet_power_hp.txt", ("out", "pvddh", "pvddl"))
    pout, supplies = dr.step_powers(wave, sweep, load)
    expected_pout = 10 * np.log10(HIGH.output(sweep_pin()) ** 2 / (2 * LOAD) / 1e-3)
    expected_high, expected_low = supply_power(np.arange(STEPS))
    print(f"  Pout error {np.max(np.abs(pout - expected_pout)):.2e} dB, "
          f"vddh {supplies['pvddh'][0]:.4f} to {supplies['pvddh'][-1]:.4f} mW, "
          f"vddl {supplies['pvddl'][0]:.4f} to {supplies['pvddl'][-1]:.4f} mW")
    assert np.max(np.abs(pout - expected_pout)) < 0.01
    assert np.max(np.abs(supplies["pvddh"] - 1e3 * expected_high)) < 0.01
    assert np.max(np.abs(supplies["pvddl"] - 1e3 * expected_low)) < 0.001
    assert np.max(np.abs(supplies["drift"])) < 0.01


@pytest.mark.parametrize("drift_w", [0.004, -0.004])
def test_step_powers_drift_sign(case, drift_w):
    print(f"vddh power ramping {drift_w * 1e3:+g} mW across the measured cycles of step 20")
    write_sweeps(case, drift_step=20, drift_w=drift_w)
    steps, _ = dr.power_records(case)
    drift = {row[1]: row[-1] for row in steps if row[0] == 1}
    print(f"  drift at step 20: {drift[20]:+.4f} mW, largest elsewhere {max(abs(value) for step, value in drift.items() if step != 20):.4f} mW")

    # Halves of a linear ramp differ by half of it
    assert abs(drift[20] - 1e3 * drift_w / 2) < 0.05
    assert all(abs(value) < 0.01 for step, value in drift.items() if step != 20)


def test_power_records_modes_and_compression(case):
    print("HP: 20 dB, OP1dB 12 dBm; LP: 9 dB, OP1dB 3 dBm")
    write_sweeps(case)
    steps, points = dr.power_records(case)
    found = {mode: (gain, pin1db, op1db) for mode, gain, pin1db, op1db in points}
    for mode, rapp in ((1, HIGH), (0, LOW)):
        gain, pin1db, op1db = found[mode]
        print(f"  mode {mode}: gain {gain} dB, Pin1dB {pin1db} dBm, OP1dB {op1db} dBm")
        assert abs(gain - rapp.gain_db) < 0.01
        assert abs(op1db - rapp.op1db_dbm) < 0.2
        assert abs(pin1db - rapp.pin1db_dbm) < 0.2

    # The total is the sum of both supplies
    for row in steps:
        assert abs(row[7] - (row[5] + row[6])) < 0.002
    assert len(steps) == 2 * STEPS


def test_power_records_refuse_a_missing_mode(case):
    print("A sweep folder without the low-power file must fail")
    write_power_setup(case)
    write_power(case, HIGH, "hp")
    expect_error(lambda: dr.power_records(case), "sheet_power_lp.txt is missing")


def test_power_records_refuse_a_garbled_setup(case):
    print("A setup file with a garbled step count must fail")
    write_sweeps(case)
    setup = case / "sheet_power_setup.txt"
    setup.write_text(setup.read_text().replace(f"steps = {STEPS}", "steps = 3x6"))
    expect_error(lambda: dr.power_records(case), "is not a number")


def test_power_records_refuse_an_uncompressed_sweep(case):
    print("A sweep that never compresses has no 1 dB point and must fail")
    write_power_setup(case)
    write_power(case, HIGH, "hp")
    write_power(case, Rapp(gain_db=9.0, op1db_dbm=40.0), "lp")
    expect_error(lambda: dr.power_records(case), "never falls")


# S-parameter records

def test_sparam_known_answer(case):
    print("S21 of 10 at 45 degrees (20 dB) and S11 of 0.1j (-20 dB)")
    freq = np.linspace(3e8, 3e9, 11)
    ones = np.ones(len(freq))
    columns = {"s11_re": 0 * ones, "s11_im": 0.1 * ones, "s21_re": 10 / np.sqrt(2) * ones,
               "s21_im": 10 / np.sqrt(2) * ones}
    write_data(case / "sparam.txt", freq, columns, scale="frequency")
    found, s11, s21 = dr.read_sparam(case / "sparam.txt")
    print(f"  S11 {s11[0]:.4f} dB, S21 {s21[0]:.4f} dB")
    assert np.allclose(found, freq)
    assert np.allclose(s11, -20.0, atol=1e-9)
    assert np.allclose(s21, 20.0, atol=1e-9)


def test_sparam_refuses_a_missing_column(case):
    print("An S-parameter file without s21_im must fail")
    freq = np.linspace(3e8, 3e9, 5)
    write_data(case / "sparam.txt", freq, {"s11_re": freq * 0, "s11_im": freq * 0 + 0.1, "s21_re": freq * 0 + 1},
               scale="frequency")
    expect_error(lambda: dr.read_sparam(case / "sparam.txt"), "lacks column s21_im")


# Printed figures and mismatch samples

def test_figures_of_a_sample_log():
    print("Figures of a mismatch sample's post-processor log")
    found = dr.read_figures(CASES / "sheet_sample_post.log", ("imbalance_db_868", "hd2_dbc", "imbalance_db"))
    print(f"  {found}")
    assert found == {"imbalance_db_868": -0.19096794, "hd2_dbc": -47.643394, "imbalance_db": -0.14743043}


@pytest.mark.parametrize("text, reason", [
    ("a = 1\nb = 2\n", "lacks c"),
    ("a = 1\nb = 2\nc = 3\nc = 4\n", "printed twice"),
    ("a = 1\nb = 2\nc = 3,5\n", "lacks c"),
    ("", "empty"),
])
def test_figures_refused(case, text, reason):
    print(f"Figures from {text!r} must fail")
    (case / "post.log").write_text(text)
    expect_error(lambda: dr.read_figures(case / "post.log", ("a", "b", "c")), reason)


def write_samples(folder, count, skip=(), seeds=None):
    # Sample n gets imbalance 0.01*n dB and a second harmonic of -50 + 0.1*n dBc
    for number in range(1, count + 1):
        if number in skip:
            continue
        sample = folder / f"tt_sample_{number}"
        sample.mkdir()
        seed = number if seeds is None else seeds[number - 1]
        (sample / "run.sp").write_text(f"* run at tt\n.option seed={seed} num_threads=1\n")
        values = {name: 0.0 for name in dr.SAMPLE_FIGURES}
        values["imbalance_db"] = 0.01 * number
        values["hd2_dbc"] = -50 + 0.1 * number
        (sample / "post.log").write_text("# note\n" + "".join(f"{name} = {value}\n" for name, value in values.items()))


def test_samples_in_number_order(case):
    print("Twelve samples, read in number order although tt_sample_10 sorts before tt_sample_2")
    write_samples(case, 12)
    rows = dr.sample_records(case, 12)
    imbalance = 2 + dr.SAMPLE_FIGURES.index("imbalance_db")
    print(f"  samples {[row[0] for row in rows]}")
    assert [row[0] for row in rows] == list(range(1, 13))
    assert [row[1] for row in rows] == list(range(1, 13))
    assert abs(rows[9][imbalance] - 0.10) < 1e-12


@pytest.mark.parametrize("skip, count, reason", [((5,), 12, "missing"), ((), 11, "unexpected")])
def test_samples_refuse_a_wrong_count(case, skip, count, reason):
    print(f"Samples {skip} left out of 12, {count} expected, must fail")
    write_samples(case, 12, skip=skip)
    expect_error(lambda: dr.sample_records(case, count), reason)


def test_samples_refuse_a_shared_seed(case):
    print("Two samples with the same seed must fail")
    write_samples(case, 4, seeds=[1, 2, 2, 4])
    expect_error(lambda: dr.sample_records(case, 4), "share a seed")


def test_samples_refuse_a_garbled_log(case):
    print("A sample whose log lacks hd2_dbc must fail")
    write_samples(case, 3)
    log = case / "tt_sample_2" / "post.log"
    log.write_text(log.read_text().replace("hd2_dbc = ", "hd2_dbc = x"))
    expect_error(lambda: dr.sample_records(case, 3), "lacks hd2_dbc")


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_sample_in_both_orders(order):
    print(f"Highest second harmonic among three samples, {order}")
    rows = [(1, 1, -48.0), (2, 2, -46.5), (3, 3, -49.0)]
    if order == "falling":
        rows = rows[::-1]
    worst = dr.worst_sample(rows, 2)
    print(f"  sample {worst[0]} at {worst[2]} dBc")
    assert worst[0] == 2


# CSV records

def test_csv_round_trip(case):
    print("A record written and read back keeps its comment and values")
    path = case / "record.csv"
    dr.write_csv(path, ["made here", "corner tt"], ("mode", "pout_dbm"), [(1, 12.5), (0, -3.25)])
    comment, table = dr.read_csv(path, ("pout_dbm", "mode"))
    print(f"  {comment} {table}")
    assert comment == ["made here", "corner tt"]
    assert list(table["pout_dbm"]) == [12.5, -3.25]
    assert list(table["mode"]) == [1, 0]


@pytest.mark.parametrize("text, reason", [
    ("mode,pout_dbm\n1,12.5\n", "does not say where"),
    ("# made here\nmode,pout_dbm\n1,twelve\n", "is not a number"),
    ("# made here\nmode,gain_db\n1,12.5\n", "lacks column pout_dbm"),
    ("# made here\nmode,pout_dbm\n1,12.5,3\n", "3 fields"),
    ("# made here\nmode,pout_dbm\n", "no rows"),
])
def test_csv_refused(case, text, reason):
    print(f"Record {text!r} must fail")
    (case / "record.csv").write_text(text)
    expect_error(lambda: dr.read_csv(case / "record.csv", ("mode", "pout_dbm")), reason)


def test_csv_refuses_a_missing_file(case):
    print("A record that does not exist must fail")
    expect_error(lambda: dr.read_csv(case / "absent.csv", ("mode",)), "missing")


# Imbalance statistic of signoff's table

VALUES_HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_imbalance_bounds_in_both_orders(case, order):
    print(f"Two 3sigma values of the imbalance row, {order}, among other rows")
    lines = ['imbalance,"tt, 3sigma of 30 samples",-0.25,dB,schematic\n',
             'imbalance,"tt, 3sigma of 30 samples",0.17,dB,schematic\n']
    if order == "high first":
        lines.reverse()
    text = VALUES_HEADER + "hd2,tt sample 1,-47.6,dBc,schematic\n" + "".join(lines)
    (case / "values.csv").write_text(text)
    found = dr.imbalance_bounds(case / "values.csv")
    print(f"  {found}")
    assert found == (-0.25, 0.17)


@pytest.mark.parametrize("body, reason", [
    ('imbalance,"tt, 3sigma of 30 samples",-0.25,dB,schematic\n', "two 3sigma values"),
    ('imbalance,"tt, 3sigma of 30 samples",-0.25,dB,schematic\nimbalance,"tt, 3sigma of 30 samples",x,dB,schematic\n',
     "is not a number"),
    ("imbalance,tt sample 1,-0.25,dB,schematic\nimbalance,tt sample 2,0.17,dB,schematic\n", "two 3sigma values"),
])
def test_imbalance_bounds_refused(case, body, reason):
    print(f"Imbalance rows {body!r} must fail")
    (case / "values.csv").write_text(VALUES_HEADER + body)
    expect_error(lambda: dr.imbalance_bounds(case / "values.csv"), reason)


def test_imbalance_bounds_missing_file(case):
    print("A missing values.csv must fail")
    expect_error(lambda: dr.imbalance_bounds(case / "values.csv"), "missing")


# Supply current in each mode and disabled

IDLE = {
    "ivddh_hp_ma": 20.4645, "ivddl_hp_ma": 2.94485, "p_hp_mw": 71.0666,
    "ivddh_lp_ma": 5.89981, "ivddl_lp_ma": 2.94456, "p_lp_mw": 23.0028,
    "ivddh_off_ua": 160.897, "ivddl_off_ua": 211.678, "p_off_uw": 784.974,
    "ivddh_off_ref_ua": 0.0003, "ivddl_off_ref_ua": 204.871, "p_off_ref_uw": 245.846,
    "iref_off_v": 0.418561, "drift_hp_uw": 0, "drift_lp_uw": -1.5, "drift_off_nw": 12, "drift_noref_nw": 2.7,
}
IDLE_CORNERS = ("tt", "ss_cold", "ff_hot")


def write_idle(folder, corners=IDLE_CORNERS, changes=None):
    # Corner n scales every current and power by 1 + 0.1*n, and changes replace lines of one corner's log
    folders = {}
    for number, corner in enumerate(corners):
        run = folder / corner
        run.mkdir()
        lines = ["ihq                 =  1.608969e-04 from=  1.800000e-05 to=  2.000000e-05"]
        for name, value in IDLE.items():
            scale = 1 if name.startswith(("drift", "iref")) else 1 + 0.1 * number
            lines.append(f"{name} = {value * scale:g}")
        text = "\n".join(lines) + "\nNote: Simulation executed from .control section\n"
        for old, new in (changes or {}).get(corner, {}).items():
            text = text.replace(old, new)
        (run / "run.log").write_text(text)
        folders[corner] = run
    return folders


def test_idle_records_known_answer(case):
    print("Three corners of the idle deck, read in the order given")
    rows = dr.idle_records(write_idle(case))
    for row in rows:
        print(f"  {row[0]}: HP {row[3]} mW, disabled {row[9]} uW")
    assert [row[0] for row in rows] == list(IDLE_CORNERS)
    assert all(len(row) == 1 + len(dr.IDLE_FIGURES) for row in rows)
    column = 1 + dr.IDLE_FIGURES.index("p_off_uw")
    assert abs(rows[2][column] - 784.974 * 1.2) < 1e-3
    column = 1 + dr.IDLE_FIGURES.index("ivddl_off_ref_ua")
    assert abs(rows[0][column] - 204.871) < 1e-9


@pytest.mark.parametrize("old, new", [
    ("drift_hp_uw = 0", "drift_hp_uw = 80"),
    ("drift_lp_uw = -1.5", "drift_lp_uw = -30"),
    ("drift_off_nw = 12", "drift_off_nw = 900"),
    ("drift_noref_nw = 2.7", "drift_noref_nw = -700"),
])
def test_idle_records_refuse_an_unsettled_reading(case, old, new):
    print(f"ss_cold with '{new}' must fail")
    folders = write_idle(case, changes={"ss_cold": {old: new}})
    expect_error(lambda: dr.idle_records(folders), "not settled")


@pytest.mark.parametrize("old, new, reason", [
    ("p_off_uw = ", "p_off_uw = x", "lacks p_off_uw"),
    ("iref_off_v = ", "iref_off_v = nan#", "lacks iref_off_v"),
    ("p_hp_mw = ", "p_hp_mw = 1\np_hp_mw = ", "printed twice"),
])
def test_idle_records_refuse_a_garbled_log(case, old, new, reason):
    print(f"ff_hot's log with {new!r} in place of {old!r} must fail")
    folders = write_idle(case, changes={"ff_hot": {old: new}})
    expect_error(lambda: dr.idle_records(folders), reason)


def test_idle_records_refuse_a_missing_log(case):
    print("A corner whose run left no log must fail")
    folders = write_idle(case)
    (folders["ss_cold"] / "run.log").unlink()
    expect_error(lambda: dr.idle_records(folders), "run.log is missing")


def test_idle_records_refuse_a_dead_supply(case):
    print("A disabled power of zero cannot carry a drift and must fail")
    folders = write_idle(case, changes={"tt": {"p_off_uw = 784.974": "p_off_uw = 0"}})
    expect_error(lambda: dr.idle_records(folders), "p_off_uw is")


# Runs repeated alone

def test_chosen_runs_all_and_one():
    print("Every run without --only, and sheet_idle alone with it")
    every = [run.name for group in dr.chosen_runs() for run in group]
    alone = dr.chosen_runs(["sheet_idle"])
    print(f"  {every}, alone {[[run.name for run in group] for group in alone]}")
    assert sorted(every) == sorted(dr.RUN_NAMES)
    assert [[run.name for run in group] for group in alone] == [["sheet_idle"]]
    assert alone[0][0].every_corner


def test_chosen_runs_refuse_an_unknown_name():
    print("--only with a name that is no run must fail")
    expect_error(lambda: dr.chosen_runs(["sheet_idle", "sheet_noise"]), "no run sheet_noise")


def test_merged_ledger_keeps_old_runs():
    print("A ledger with one commit for all runs, sheet_idle repeated at another")
    old = {"commit": "aaaa", "runs": {"startup": {"seconds": 49, "exit": 0},
                                      "sheet_idle": {"seconds": 30, "exit": 1}}}
    new = dr.merged_ledger(old, {"sheet_idle": {"seconds": 31, "exit": 0, "commit": "bbbb"}})
    print(f"  {new}")
    assert new["runs"]["startup"] == {"seconds": 49, "exit": 0, "commit": "aaaa"}
    assert new["runs"]["sheet_idle"] == {"seconds": 31, "exit": 0, "commit": "bbbb"}
    assert "commit" not in old["runs"]["startup"]


def test_origin_names_each_run_commit():
    print("The header of a record names the commit of its own run")
    ledger = dr.merged_ledger({"commit": "aaaa", "runs": {"startup": {
        "command": "signoff sim signoff/tulip.toml startup", "started": "x", "seconds": 60, "cores": 1,
        "exit": 0}}}, {"sheet_idle": {"command": "signoff sim records/tulip_sheet.toml sheet_idle",
                                      "started": "y", "seconds": 30, "cores": 1, "exit": 0, "commit": "bbbb"}})
    assert "at commit aaaa," in dr.origin(ledger, "startup")[1]
    assert "at commit bbbb," in dr.origin(ledger, "sheet_idle", corners="tt, ss_cold")[1]
    assert dr.origin(ledger, "sheet_idle", corners="tt, ss_cold")[2].startswith("Corners tt, ss_cold.")
    expect_error(lambda: dr.origin(ledger, "mismatch"), "has no run mismatch")
