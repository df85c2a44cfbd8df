# Known-answer tests of the turn-on and mode-change figures

import itertools

import numpy as np
import pytest

from helpers import IP_NETS, check_close, expect_failure, measure_ok, write_data, write_ip, write_setup

SCRIPT = "turnon_post.py"

FREQ = 915e6
SAMPLES_PER_CYCLE = 24.37
LEAD = 16
HOLD = 60
MODE_CYCLES = 80
SUPPLY_HOLD = 40
SPARE = 1
PIN = 3.5
BASELINE = 0.25
CASES = ("hp", "lp", "mode")
SUPPLIES = {"hp": 3.6, "lp": 3.6, "3v0": 3.0, "3v3": 3.3}


# Envelopes as (first cycle, amplitude) from each switch
# Every change falls on a zero crossing of the output, so each cycle's amplitude is exact.

HP_ENVELOPE = [(0, 0.5), (1, 1.3), (10, 1.03), (13, 1.0)]
LP_ENVELOPE = [(0, 0.2), (1, 0.3), (6, 0.39), (8, 0.4)]
MODE_ENVELOPE = [(0, 0.6), (3, 1.1), (21, 0.985), (25, 1.0)]
HOLD_ENVELOPES = {"3v0": [(0, 0.5), (1, 0.8), (6, 0.9)], "3v3": [(0, 0.5), (1, 1.0), (9, 0.9)]}

# Settling in cycles, from the last cycle outside 0.1 dB of each envelope above
HP_SETTLE = 13
LP_SETTLE = 8
MODE_SETTLE = 25
HOLD_SETTLE = {"3v0": 6, "3v3": 9}


def level(envelope, cycle):
    # Return the amplitude of each cycle index, zero before the switch
    amplitude = np.zeros(len(cycle))
    for first, value in envelope:
        amplitude[cycle >= first] = value
    return amplitude


class Run:
    def __init__(self, label):
        self.label = label
        stress = label in ("hp", "lp")
        cycles = {"hp": HOLD, "lp": HOLD + MODE_CYCLES}.get(label, SUPPLY_HOLD)
        step = 1 / (FREQ * SAMPLES_PER_CYCLE)
        stop = (LEAD + cycles + SPARE) / FREQ
        self.time = np.arange(int(stop / step) + 1) * step
        phase = 2 * np.pi * FREQ * self.time
        cycle = np.floor(self.time * FREQ - LEAD + 1e-9)
        if label == "hp":
            self.envelope = level(HP_ENVELOPE, cycle)
        elif label == "lp":
            self.envelope = np.where(cycle < HOLD, level(LP_ENVELOPE, cycle), level(MODE_ENVELOPE, cycle - HOLD))
        else:
            self.envelope = level(HOLD_ENVELOPES[label], cycle)

        # Drain swing of 1.6 V while the output overshoots and 1.25 V over the last 20 cycles and more
        overshoot = 30 if stress else 15
        swing = np.where(cycle < overshoot, 1.6, 1.25) * (self.envelope > 0)
        supply = SUPPLIES[label] + 0.01 * np.cos(phase)
        self.columns = {
            "out": 0.02 + self.envelope * (np.sin(phase) + 0.05 * np.sin(3 * phase)),
            "drain_p": supply - swing * np.cos(phase + 0.2),
            "drain_n": supply + swing * np.cos(phase + 0.2),
            "supply": supply,
            "line_a": np.full(len(self.time), 0.37 * SUPPLIES[label] + 1.0),
            "line_b": np.full(len(self.time), 0.21 * SUPPLIES[label] + 1.0),
            "gate_a": np.full(len(self.time), 0.52),
            "gate_b": np.full(len(self.time), 0.51),
            "shunt_gate": np.full(len(self.time), 0.95),
        }
        if stress:
            for name in IP_NETS:
                self.columns[name] = np.zeros(len(self.time))
            self.columns["vddh_c"] += BASELINE
        source = {"hp": 1.37, "lp": 1.37, "3v0": 1.13, "3v3": 1.25}[label]
        self.replicas = {"xdut.xlimit.srep": np.full(len(self.time), source) + 1e-4 * np.sin(phase)}

    def index_at(self, cycles):
        # Return the sample nearest a time given in cycles from the start
        return int(np.argmin(np.abs(self.time * FREQ - cycles)))

    def write(self, folder):
        write_data(folder / f"turnon_{self.label}.txt", self.time, self.columns)
        write_data(folder / f"turnon_{self.label}_replica.txt", self.time, self.replicas)


def setup_values():
    return {
        "freq_hz": FREQ,
        "lead_cycles": LEAD,
        "hold_cycles": HOLD,
        "mode_hold_s": MODE_CYCLES / FREQ,
        "supply_hold_cycles": SUPPLY_HOLD,
        "pin_dbm": PIN,
        "load_ohm": 50.0,
    }


def write_turnon(folder, runs=None, skip=()):
    runs = runs or {label: Run(label) for label in SUPPLIES}
    write_setup(folder / "turnon_setup.txt", setup_values())
    write_ip(folder)
    for label, run in runs.items():
        if label not in skip:
            run.write(folder)
    return runs


def amplitude_dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


# Settling and output

def test_turnon_known_answer(case):
    print(f"Output settles {HP_SETTLE}, {LP_SETTLE} and {MODE_SETTLE} cycles after each switch, "
          "to 1.0, 0.4 and 1.0 V")
    write_turnon(case)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "turnon_pin_dbm", PIN, 1e-9)
    check_close(figures, "turnon_settle_hp_ns", HP_SETTLE / FREQ * 1e9, 1e-6)
    check_close(figures, "turnon_settle_lp_ns", LP_SETTLE / FREQ * 1e9, 1e-6)
    check_close(figures, "turnon_settle_mode_ns", MODE_SETTLE / FREQ * 1e9, 1e-6)
    check_close(figures, "turnon_pout_hp_dbm", amplitude_dbm(1.0), 0.005)
    check_close(figures, "turnon_pout_lp_dbm", amplitude_dbm(0.4), 0.005)
    check_close(figures, "turnon_pout_mode_dbm", amplitude_dbm(1.0), 0.005)


def test_turnon_supply_hold_settling(case):
    print(f"The 3.0 and 3.3 V holds settle {HOLD_SETTLE['3v0']} and {HOLD_SETTLE['3v3']} cycles after the switch")
    write_turnon(case)
    figures = measure_ok(SCRIPT, case)
    for label, cycles in HOLD_SETTLE.items():
        check_close(figures, f"turnon_settle_{label}_ns", cycles / FREQ * 1e9, 1e-6)


def test_turnon_settles_at_once(case):
    print("A mode change that leaves the output within 0.05 dB settles after 0 ns")
    runs = {label: Run(label) for label in SUPPLIES}
    lp = runs["lp"]
    cycle = np.floor(lp.time * FREQ - LEAD + 1e-9)
    settled = np.where(cycle < HOLD, lp.envelope, 0.4 * 1.004)
    lp.columns["out"] = 0.02 + settled * np.sin(2 * np.pi * FREQ * lp.time)
    write_turnon(case, runs)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "turnon_settle_mode_ns", 0.0, 0)
    check_close(figures, "turnon_pout_mode_dbm", amplitude_dbm(0.4016), 0.005)


@pytest.mark.parametrize("label, start", [("hp", LEAD), ("lp", LEAD + HOLD)])
def test_turnon_never_settles(case, label, start):
    print(f"A {label} run whose output swings 0.3 dB every 8 cycles to its end must fail")
    runs = {name: Run(name) for name in SUPPLIES}
    run = runs[label]
    cycle = np.floor(run.time * FREQ - start + 1e-9)
    wobble = np.where((cycle >= 0) & (cycle % 8 < 4), 10 ** (0.3 / 20), 1.0)
    run.columns["out"] = 0.02 + run.envelope * wobble * np.sin(2 * np.pi * FREQ * run.time)
    write_turnon(case, runs)
    expect_failure(SCRIPT, case, "not settled")


def test_turnon_supply_hold_never_settles(case):
    print("A 3.0 V hold whose output swings 0.3 dB every 8 cycles to its end must fail")
    runs = {name: Run(name) for name in SUPPLIES}
    run = runs["3v0"]
    cycle = np.floor(run.time * FREQ - LEAD + 1e-9)
    wobble = np.where(cycle % 8 < 4, 10 ** (0.3 / 20), 1.0)
    run.columns["out"] = 0.02 + run.envelope * wobble * np.sin(2 * np.pi * FREQ * run.time)
    write_turnon(case, runs)
    expect_failure(SCRIPT, case, "3v0: the output is not settled")


def test_turnon_bias_moves_in_lead(case):
    print("Segment B's line rising 10 mV over the last 8 cycles of the LP run's lead must fail")
    runs = {name: Run(name) for name in SUPPLIES}
    run = runs["lp"]
    ramp = np.clip(run.time * FREQ - (LEAD - 8), 0, 8) / 8
    run.columns["line_b"] = run.columns["line_b"] + 0.01 * ramp
    write_turnon(case, runs)
    expect_failure(SCRIPT, case, "lp: line_b moves")


def test_turnon_bias_moves_early_in_lead(case):
    print("Segment B's line rising 10 mV over the first 8 cycles of the LP run's lead, then still, passes")
    runs = {name: Run(name) for name in SUPPLIES}
    run = runs["lp"]
    ramp = np.clip(run.time * FREQ, 0, LEAD - 8) / (LEAD - 8)
    run.columns["line_b"] = run.columns["line_b"] + 0.01 * ramp
    write_turnon(case, runs)
    measure_ok(SCRIPT, case)


# Stress peaks

def lv_placement(value):
    return {"rfi": value}


def hv_gate_placement(value):
    return {"xdut.xcore.bias": value}


def hv_vds_placement(value):
    return {"xdut.dp": value, "xdut.xcore.bias": value / 2}


PLACEMENTS = {"lv_peak": lv_placement, "hv_gate_peak": hv_gate_placement, "hv_vds_peak": hv_vds_placement}

# Cycle of each case where a peak is placed, and its run
WHERE = {"hp": ("hp", LEAD + 30.3), "lp": ("lp", LEAD + 30.3), "mode": ("lp", LEAD + HOLD + 40.3)}


@pytest.mark.parametrize("stem", list(PLACEMENTS))
def test_turnon_stress_in_each_case(case, stem):
    print(f"{stem}: peaks of 1.0, 1.5 and 2.0 V rotated over the HP, LP and mode-change cases")
    for values in itertools.permutations((1.0, 1.5, 2.0)):
        runs = {label: Run(label) for label in SUPPLIES}
        for label, value in zip(CASES, values):
            run, cycle = WHERE[label]
            index = runs[run].index_at(cycle)
            for net, voltage in PLACEMENTS[stem](value).items():
                runs[run].columns[net][index] = voltage
        write_turnon(case, runs)
        print(f"  order {dict(zip(CASES, values))}")
        figures = measure_ok(SCRIPT, case)
        for label, value in zip(CASES, values):
            check_close(figures, f"turnon_{stem}_{label}_v", value, 1e-9)
        check_close(figures, f"turnon_{stem}_v", 2.0, 1e-9)


def test_turnon_stress_split_at_edge(case):
    print("A 2.2 V LV peak two samples after the change to HP counts in mode and not in LP")
    runs = {label: Run(label) for label in SUPPLIES}
    lp = runs["lp"]
    edge = int(np.searchsorted(lp.time, (LEAD + HOLD) / FREQ))
    lp.columns["rfi"][edge + 2] = 2.2
    lp.columns["rfi"][edge - 30] = 1.1
    write_turnon(case, runs)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "turnon_lv_peak_lp_v", 1.1, 1e-9)
    check_close(figures, "turnon_lv_peak_mode_v", 2.2, 1e-9)
    check_close(figures, "turnon_lv_peak_hp_v", BASELINE, 1e-9)
    check_close(figures, "turnon_lv_peak_v", 2.2, 1e-9)


def test_turnon_stress_in_lead(case):
    print("A 1.9 V HV drain peak in the HP run's lead counts in HP")
    runs = {label: Run(label) for label in SUPPLIES}
    index = runs["hp"].index_at(LEAD / 2)
    for net, voltage in hv_vds_placement(1.9).items():
        runs["hp"].columns[net][index] = voltage
    write_turnon(case, runs)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "turnon_hv_vds_peak_hp_v", 1.9, 1e-9)
    check_close(figures, "turnon_hv_vds_peak_v", 1.9, 1e-9)


# Bound's swing and the rating

def test_turnon_bound_swing(case):
    print("Drains swing 1.25 V in the last 20 cycles after 1.6 V, cascode sources 1.37, 1.13 and 1.25 V")
    write_turnon(case)
    figures = measure_ok(SCRIPT, case)
    for suffix, supply, source in (("", 3.6, 1.37), ("_3v0", 3.0, 1.13), ("_3v3", 3.3, 1.25)):
        check_close(figures, f"bound_swing{suffix}_v", 1.25, 1e-3)
        check_close(figures, f"rating_swing{suffix}_v", 3.6 - supply + source, 1e-4)


@pytest.mark.parametrize("larger", ["drain_p", "drain_n"])
def test_turnon_bound_swing_larger_drain(case, larger):
    print(f"{larger} swings 10 percent more than the other drain at the end of the HP run")
    runs = {label: Run(label) for label in SUPPLIES}
    hp = runs["hp"]
    phase = 2 * np.pi * FREQ * hp.time
    sign = {"drain_p": -1, "drain_n": 1}
    hp.columns[larger] = hp.columns["supply"] + sign[larger] * 1.1 * 1.25 * np.cos(phase + 0.2)
    write_turnon(case, runs)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "bound_swing_v", 1.1 * 1.25, 1e-3)
    check_close(figures, "bound_swing_3v0_v", 1.25, 1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_turnon_rating_two_replicas(case, order):
    print(f"Two cascode lines' replicas at 1.37 and 0.77 V, listed {order[0]} first: the lower sets the rating")
    runs = {label: Run(label) for label in SUPPLIES}
    for run in runs.values():
        sources = {"a": run.replicas["xdut.xlimit.srep"], "b": np.full(len(run.time), 0.77)}
        run.replicas = {f"xdut.xlimit.srep_{name}": sources[name] for name in order}
    write_turnon(case, runs)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "rating_swing_v", 3.6 - 3.6 + 0.77, 1e-4)
    check_close(figures, "rating_swing_3v0_v", 3.6 - 3.0 + 0.77, 1e-4)


def test_turnon_wrong_supply(case):
    print("A 3.0 V hold that ran at 3.3 V must fail")
    runs = {label: Run(label) for label in SUPPLIES}
    runs["3v0"].columns["supply"] = runs["3v0"].columns["supply"] + 0.3
    write_turnon(case, runs)
    expect_failure(SCRIPT, case, "not 3 V")


# Missing and garbled inputs

@pytest.mark.parametrize("name", ["turnon_setup.txt", "turnon_hp.txt", "turnon_lp.txt", "turnon_3v3.txt",
                                  "turnon_lp_replica.txt", "run.sp"])
def test_turnon_missing_file(case, name):
    print(f"A missing {name} must fail")
    write_turnon(case)
    (case / name).unlink()
    expect_failure(SCRIPT, case, "missing")


def test_turnon_garbled_row(case):
    print("A row of turnon_lp.txt with a word in place of a number must fail")
    write_turnon(case)
    path = case / "turnon_lp.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = lines[500].replace(" ", " nan-ish ", 1)
    path.write_text("".join(lines))
    expect_failure(SCRIPT, case, "line 501")


def test_turnon_truncated_mode_change(case):
    print("An LP run that stops 10 cycles before the end of the mode change must fail")
    runs = write_turnon(case)
    lp = runs["lp"]
    keep = lp.time <= (LEAD + HOLD + MODE_CYCLES - 10) / FREQ
    write_data(case / "turnon_lp.txt", lp.time[keep], {name: values[keep] for name, values in lp.columns.items()})
    write_data(case / "turnon_lp_replica.txt", lp.time[keep],
               {name: values[keep] for name, values in lp.replicas.items()})
    expect_failure(SCRIPT, case, "short of")


def test_turnon_replica_axis(case):
    print("A replica file longer than its run's file must fail")
    runs = write_turnon(case)
    lp = runs["lp"]
    keep = lp.time <= (LEAD + HOLD + MODE_CYCLES - 10) / FREQ
    write_data(case / "turnon_lp.txt", lp.time[keep], {name: values[keep] for name, values in lp.columns.items()})
    expect_failure(SCRIPT, case, "differ in their time axes")


def test_turnon_empty_replica(case):
    print("A replica file with no replica column must fail")
    write_turnon(case)
    time = Run("hp").time
    write_data(case / "turnon_hp_replica.txt", time, {})
    expect_failure(SCRIPT, case, "no replica column")


def test_turnon_missing_stress_net(case):
    print("turnon_hp.txt without the logic cell's output net must fail")
    runs = {label: Run(label) for label in SUPPLIES}
    del runs["hp"].columns["xdut.on"]
    write_turnon(case, runs)
    expect_failure(SCRIPT, case, "lacks column xdut.on")


def test_turnon_garbled_setup(case):
    print("A setup whose lead is shorter than the bias check must fail")
    write_turnon(case)
    values = setup_values()
    values["lead_cycles"] = 4
    write_setup(case / "turnon_setup.txt", values)
    expect_failure(SCRIPT, case, "lead_cycles is 4")
