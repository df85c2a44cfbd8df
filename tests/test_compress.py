# Known-answer tests of the compression and stress figures

import itertools
import math
import re

import numpy as np
import pytest

from helpers import (
    IP_NETS,
    LOAD,
    amplitude_to_dbm,
    check_close,
    dbm_to_amplitude,
    expect_failure,
    measure_ok,
    run_script,
    write_data,
    write_ip,
    write_setup,
)

SCRIPT = "compress_post.py"


# Rapp compressor
# The AM/AM curve is applied to the envelope of each step, so the answers below are exact.

class Rapp:
    def __init__(self, gain_db, op1db_dbm, smoothness=2.0):
        self.gain_db = gain_db
        self.smoothness = smoothness
        self.op1db_dbm = op1db_dbm
        self.pin1db_dbm = op1db_dbm + 1 - gain_db
        ratio = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
        self.saturation = dbm_to_amplitude(op1db_dbm) / (ratio * 10 ** (-1 / 20))

    def output(self, pin_dbm):
        linear = np.sqrt(2 * LOAD * 1e-3 * 10 ** ((np.asarray(pin_dbm) + self.gain_db) / 10))
        power = 2 * self.smoothness
        return linear / (1 + (linear / self.saturation) ** power) ** (1 / power)

    def gain_drop(self, pout_dbm):
        output = dbm_to_amplitude(pout_dbm)
        power = 2 * self.smoothness
        linear = output / (1 - (output / self.saturation) ** power) ** (1 / power)
        return 20 * math.log10(linear / output)


# Compress bench files
# Each step of the main and LP runs ends in two windows of WINDOW_CYCLES, as in the deck.

FREQ = 915e6
SAMPLES_PER_CYCLE = 24.37
LEAD_CYCLES = 3
STEP_CYCLES = 16
WINDOW_CYCLES = 4
STRESS_CYCLES = 3
REFERENCE = Rapp(gain_db=14.0, op1db_dbm=12.0)
PIN_START = -36.4
COARSE_STEPS = 3
COARSE_DB = 2.0
STEPS = 40
SUPPLY = 3.3
LP_SCALE = 0.5
LP_COARSE_DB = 3.0


def pin_table(pin_start, coarse_steps, coarse_db, steps, pin_step=1.0):
    index = np.arange(steps)
    return pin_start + coarse_db * np.minimum(index, coarse_steps) + pin_step * np.maximum(index - coarse_steps, 0)


def settled(step, cycles):
    return np.ones(len(step))


def creep(where, rate_db):
    # Output rising rate_db a cycle through step where, reaching its level at the step's end
    def envelope(step, cycles):
        return np.where(step == where, 10 ** (rate_db * (cycles - STEP_CYCLES) / 20), 1.0)
    return envelope


def overshoot(where, height, cycles_constant):
    # Output starting height above its level in step where and decaying with the time constant
    def envelope(step, cycles):
        return np.where(step == where, 1 + height * np.exp(-cycles / cycles_constant), 1.0)
    return envelope


def window_change(envelope, where):
    # The change in dB between the last two windows of a step, from the envelope's mean in each
    means = []
    for first in (STEP_CYCLES - 2 * WINDOW_CYCLES, STEP_CYCLES - WINDOW_CYCLES):
        cycles = np.linspace(first, first + WINDOW_CYCLES, 20001)
        means.append(np.mean(envelope(np.full(len(cycles), where), cycles)))
    return 20 * math.log10(means[1] / means[0])


class Sweep:
    def __init__(self, rapp=REFERENCE, pin_start=PIN_START, steps=STEPS, coarse_steps=COARSE_STEPS, mode=1,
                 stress=0, gain=None, swing=None, envelope=settled, lp_rapp=None, lp_table=None,
                 lp_envelope=settled):
        self.pin = pin_table(pin_start, coarse_steps, COARSE_DB, steps)
        if gain is None:
            self.amplitude = rapp.output(self.pin)
        else:
            self.amplitude = np.array([dbm_to_amplitude(power) for power in self.pin + gain])
        self.swing = 0.08 * self.amplitude / self.amplitude[0] if swing is None else np.asarray(swing)
        self.stress = stress
        self.envelope = {"main": envelope, "lp": lp_envelope, "off": settled}

        # LP runs the main table at half the output unless told otherwise
        lp_start, lp_coarse_steps, lp_coarse_db, lp_steps = lp_table or (pin_start, coarse_steps, COARSE_DB, steps)
        self.lp_pin = pin_table(lp_start, lp_coarse_steps, lp_coarse_db, lp_steps)
        if lp_rapp is None:
            self.lp_amplitude = LP_SCALE * (rapp.output(self.lp_pin) if gain is None else self.amplitude)
        else:
            self.lp_amplitude = lp_rapp.output(self.lp_pin)
        self.setup = {
            "freq_hz": FREQ,
            "lead_cycles": LEAD_CYCLES,
            "step_cycles": STEP_CYCLES,
            "measure_cycles": 2 * WINDOW_CYCLES,
            "window_cycles": WINDOW_CYCLES,
            "pin_start_dbm": pin_start,
            "coarse_steps": coarse_steps,
            "coarse_step_db": COARSE_DB,
            "pin_step_db": 1.0,
            "steps": steps,
            "stress_step_cycles": STRESS_CYCLES,
            "lp_step_cycles": STEP_CYCLES,
            "lp_window_cycles": WINDOW_CYCLES,
            "lp_pin_start_dbm": lp_start,
            "lp_coarse_steps": lp_coarse_steps,
            "lp_coarse_step_db": lp_coarse_db,
            "lp_steps": lp_steps,
            "load_ohm": LOAD,
            "mode": mode,
            "stress": stress,
        }
        self.runs = {"main": self.timing(STEP_CYCLES, len(self.pin))}
        if stress:
            self.runs["lp"] = self.timing(STEP_CYCLES, len(self.lp_pin))
            self.runs["off"] = self.timing(STRESS_CYCLES, len(self.pin))

    def timing(self, cycles, steps):
        # End on the last sample before the sweep end, as linearize does
        # Return the time, each sample's step and its cycles into the step.
        step = 1 / (FREQ * SAMPLES_PER_CYCLE)
        stop = (LEAD_CYCLES + steps * cycles) / FREQ
        time = np.arange(int(stop / step) + 1) * step
        into = time * FREQ - LEAD_CYCLES
        index = np.clip(np.floor(into / cycles).astype(int), 0, steps - 1)
        return time, index, np.maximum(into - cycles * index, 0.0)

    def middle_of(self, label, step):
        _, index, _ = self.runs[label]
        inside = np.flatnonzero(index == step)
        return int(inside[len(inside) // 2])

    def columns(self, label):
        time, index, into = self.runs[label]
        phase = 2 * np.pi * FREQ * time
        level = {"main": self.amplitude, "lp": self.lp_amplitude, "off": 0.001 * self.amplitude}[label][index]
        level = level * self.envelope[label](index, into)
        out = 0.02 + level * (np.cos(phase + 0.7) + 0.05 * np.cos(3 * phase - 0.4))
        columns = {"out": out}
        if label == "main":
            columns["supply"] = SUPPLY + 0.01 * np.cos(phase)
            columns["drain_p"] = columns["supply"] - self.swing[index] * np.cos(phase + 0.2)
            columns["drain_n"] = columns["supply"] + self.swing[index] * np.cos(phase + 0.2)
        if self.stress:
            for name in IP_NETS:
                columns[name] = np.zeros(len(time))
            columns["vddh_c"] += BASELINE
        return columns

    def write(self, folder, placements=None, skip=()):
        placements = placements or {}
        write_setup(folder / "compress_setup.txt", self.setup)
        if self.stress:
            write_ip(folder)
        for label, (time, _, _) in self.runs.items():
            if label in skip:
                continue
            columns = self.columns(label)
            for index, voltages in placements.get(label, ()):
                for node, value in voltages.items():
                    columns[node][index] = value
            write_data(folder / f"compress_{label}.txt", time, columns)


# Compression

def test_compression_known_answer(case):
    print("Rapp compressor with 14 dB gain and OP1dB 12 dBm, high power mode")
    sweep = Sweep()
    sweep.write(case)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "gain_ss_db", REFERENCE.gain_db, 0.01)
    check_close(figures, "op1db_dbm", REFERENCE.op1db_dbm, 0.2)
    check_close(figures, "pin1db_dbm", REFERENCE.pin1db_dbm, 0.2)
    check_close(figures, "gain_drop_db", REFERENCE.gain_drop(10.0), 0.02)
    check_close(figures, "pout_max_dbm", amplitude_to_dbm(REFERENCE.output(sweep.pin[-1])), 0.01)
    check_close(figures, "pout_6db_dbm", amplitude_to_dbm(REFERENCE.output(REFERENCE.pin1db_dbm + 6)), 0.1)
    assert "lv_peak_v" not in figures
    print("  no stress figures without stress runs")


def test_compression_gain_table(case):
    print("Gain table: 14.0 dB at step 0, 14.2 dB with a 14.6 dB step at Pin -4 dBm, "
          "then falling 0.8 dB a step from Pin -1 dBm")
    pin = pin_table(-36.0, COARSE_STEPS, COARSE_DB, STEPS)
    gain = np.where(pin <= -2, 14.2, 13.4 - 0.8 * (pin + 1))
    gain[0] = 14.0
    gain[pin == -4] = 14.6
    Sweep(pin_start=-36.0, gain=gain).write(case)
    figures = measure_ok(SCRIPT, case)

    # Cross 13.0 dB halfway from Pin -1 dBm (13.4 dB) to 0 dBm (12.6 dB)
    check_close(figures, "gain_ss_db", 14.0, 1e-3)
    check_close(figures, "pin1db_dbm", -0.5, 1e-3)
    check_close(figures, "op1db_dbm", 12.5, 1e-3)

    # Reach 10 dBm 0.8/1.4 of the way from Pout 9.2 dBm (14.2 dB) to 10.6 dBm (14.6 dB)
    check_close(figures, "gain_drop_db", 14.0 - (14.2 + 0.4 * 0.8 / 1.4), 1e-3)
    check_close(figures, "pout_max_dbm", 13.8, 1e-3)

    # Pin 5.5 dBm lies halfway from 5 dBm (Pout 13.6) to 6 dBm (Pout 13.8)
    check_close(figures, "pout_6db_dbm", 13.7, 1e-3)


@pytest.mark.parametrize("larger", ["drain_p", "drain_n"])
def test_drain_swing(case, larger):
    print(f"Drain swing rising 0.05 V a step about a rippling vddh, {larger} 10 percent larger")
    pin = pin_table(-36.0, COARSE_STEPS, COARSE_DB, STEPS)
    gain = np.where(pin <= -2, 14.0, 13.0 - (pin + 1))
    swing = 0.3 + 0.05 * np.arange(STEPS)
    sweep = Sweep(pin_start=-36.0, gain=gain, swing=swing)
    sweep.write(case)

    # Scale one drain's excursion on top of the common swing
    time, index, _ = sweep.runs["main"]
    phase = 2 * np.pi * FREQ * time
    columns = sweep.columns("main")
    other = "drain_n" if larger == "drain_p" else "drain_p"
    sign = {"drain_p": -1, "drain_n": 1}
    columns[larger] = columns["supply"] + sign[larger] * 1.1 * swing[index] * np.cos(phase + 0.2)
    columns[other] = columns["supply"] + sign[other] * swing[index] * np.cos(phase + 0.2)
    write_data(case / "compress_main.txt", time, columns)
    figures = measure_ok(SCRIPT, case)

    # The 1 dB point is at Pin -1 dBm, so 6 dB past it is Pin 5 dBm, step 30
    check_close(figures, "pin1db_dbm", -1.0, 1e-3)
    step = int(np.flatnonzero(pin == 5.0)[0])
    check_close(figures, "drain_swing_6db_v", 1.1 * swing[step], 2e-4 * swing[step])


def test_compression_low_power_short_of_10_dbm(case):
    print("Low power mode peaking below 10 dBm prints no gain_drop_db")
    rapp = Rapp(gain_db=14.0, op1db_dbm=7.0)
    Sweep(rapp=rapp, pin_start=-40.4, mode=0).write(case)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "op1db_dbm", rapp.op1db_dbm, 0.2)
    assert "gain_drop_db" not in figures
    print("  no gain_drop_db")


def test_compression_high_power_short_of_10_dbm(case):
    print("High power mode peaking below 10 dBm prints the 1 dB point but no gain_drop_db")
    rapp = Rapp(gain_db=14.0, op1db_dbm=7.0)
    Sweep(rapp=rapp, pin_start=-40.4).write(case)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "op1db_dbm", rapp.op1db_dbm, 0.2)
    assert "gain_drop_db" not in figures
    print("  no gain_drop_db, so its row fails as not measured")


def test_compression_never_compresses(case):
    print("A sweep whose gain never falls 1 dB must fail")
    Sweep(rapp=Rapp(gain_db=14.0, op1db_dbm=40.0)).write(case)
    expect_failure(SCRIPT, case, "never falls")


def test_compression_starts_too_close(case):
    print("A sweep starting 20 dB below the 1 dB point must fail")
    Sweep(pin_start=-25.4, steps=28).write(case)
    expect_failure(SCRIPT, case, "below the 1 dB point")


def test_compression_ends_too_early(case):
    print("A sweep ending 3.6 dB past the 1 dB point must fail")
    Sweep(steps=37).write(case)
    expect_failure(SCRIPT, case, "past the 1 dB point")


def test_compress_truncated_sweep(case):
    print("compress_main.txt that stops inside the last step must fail")
    Sweep().write(case)
    path = case / "compress_main.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-60]))
    expect_failure(SCRIPT, case, "inside step")


# Settling of each step
# A step's change is read from the message of a failing job and checked against the envelope's.

CHANGE = re.compile(r"step (\d+) \(Pin [^)]*\) changed ([+-]\d+\.\d+) dB")


def unsettled_step(case, label, where, expected_db):
    message = expect_failure(SCRIPT, case, f"{label} step {where} ")
    match = CHANGE.search(message)
    assert match, f"no step and change in {message!r}"
    print(f"  step {match[1]} changed {match[2]} dB, expected {expected_db:+.4f} dB")
    assert int(match[1]) == where
    assert abs(float(match[2]) - expected_db) <= 0.1 * abs(expected_db)


def both(first, second):
    def envelope(step, cycles):
        return first(step, cycles) * second(step, cycles)
    return envelope


def test_settled_record(case):
    print("Settled Rapp sweep: every step prints its change, settle_db is zero and the figures hold")
    sweep = Sweep()
    sweep.write(case)
    result, figures = run_script(SCRIPT, case)
    assert result.returncode == 0, result.stderr
    notes = [line for line in result.stdout.splitlines() if line.startswith("# main step")]
    assert len(notes) == STEPS and all("change" in line for line in notes)
    print(f"  {len(notes)} step notes with their change")
    check_close(figures, "settle_db", 0.0, 1e-3)
    check_close(figures, "gain_ss_db", REFERENCE.gain_db, 0.01)
    check_close(figures, "op1db_dbm", REFERENCE.op1db_dbm, 0.2)
    check_close(figures, "gain_drop_db", REFERENCE.gain_drop(10.0), 0.02)
    check_close(figures, "pout_6db_dbm", amplitude_to_dbm(REFERENCE.output(REFERENCE.pin1db_dbm + 6)), 0.1)


def test_settle_small_creep_read(case):
    rate = 0.01
    expected = window_change(creep(20, rate), 20)
    print(f"Step 20 creeping {rate} dB a cycle changes {expected:.4f} dB, inside the rule, and sets settle_db")
    Sweep(envelope=creep(20, rate)).write(case)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "settle_db", expected, 0.05 * expected)
    check_close(figures, "op1db_dbm", REFERENCE.op1db_dbm, 0.2)


@pytest.mark.parametrize("first, second", [(0.005, -0.0075), (-0.0075, 0.005)])
def test_settle_largest_change(case, first, second):
    print(f"Steps 12 and 25 creeping {first} and {second} dB a cycle: settle_db is the larger size")
    Sweep(envelope=both(creep(12, first), creep(25, second))).write(case)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "settle_db", 4 * 0.0075, 1e-3)


@pytest.mark.parametrize("where", [0, 20, 32])
def test_settle_creep_fails(case, where):
    rate = 0.03
    print(f"Step {where} of the read range creeping {rate} dB a cycle must fail and be named")
    Sweep(envelope=creep(where, rate)).write(case)
    unsettled_step(case, "main", where, window_change(creep(where, rate), where))


def test_settle_creep_past_read_range(case):
    print("A creeping step past every step that a figure reads is ignored, and pout_max_dbm stops at the read steps")
    sweep = Sweep(steps=45, envelope=creep(43, 0.05))
    sweep.write(case)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "settle_db", 0.0, 1e-3)
    check_close(figures, "op1db_dbm", REFERENCE.op1db_dbm, 0.2)
    reach = int(np.searchsorted(sweep.pin, REFERENCE.pin1db_dbm + 6))
    check_close(figures, "pout_max_dbm", amplitude_to_dbm(REFERENCE.output(sweep.pin[reach])), 0.01)


def test_overshoot_gone_before_windows(case):
    print("Step 20 overshooting 50 percent with a 0.5-cycle time constant is settled by cycle 9")
    Sweep(envelope=overshoot(20, 0.5, 0.5)).write(case)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "settle_db", 0.0, 1e-3)
    check_close(figures, "gain_ss_db", REFERENCE.gain_db, 0.01)
    check_close(figures, "op1db_dbm", REFERENCE.op1db_dbm, 0.2)
    check_close(figures, "pin1db_dbm", REFERENCE.pin1db_dbm, 0.2)
    check_close(figures, "gain_drop_db", REFERENCE.gain_drop(10.0), 0.02)


def test_overshoot_still_decaying(case):
    print("Step 20 overshooting 30 percent with a 3-cycle time constant still falls in its windows and must fail")
    envelope = overshoot(20, 0.3, 3.0)
    Sweep(envelope=envelope).write(case)
    unsettled_step(case, "main", 20, window_change(envelope, 20))


# LP reach at the top supply
# LP compresses 5 dB after HP here: its 1 dB point is at Pin 4 dBm, so its stress reach is Pin 10 dBm.

LP_RAPP = Rapp(gain_db=8.0, op1db_dbm=11.0)
LP_TABLE = (-22.0, 4, LP_COARSE_DB, 26)


def test_lp_own_compression(case):
    sweep = Sweep(stress=1, lp_rapp=LP_RAPP, lp_table=LP_TABLE)
    counted = int(np.flatnonzero(sweep.lp_pin == 9.0)[0])
    ignored = int(np.flatnonzero(sweep.lp_pin == 11.0)[0])
    print(f"LP 1 dB point from its own table, and LP stress counted at step {counted} (Pin 9 dBm), "
          f"past the HP reach, but not at step {ignored} (Pin 11 dBm)")
    placements = {"lp": [(sweep.middle_of("lp", counted), {"rfi": 1.4}),
                         (sweep.middle_of("lp", ignored), {"rfi": 5.0})]}
    sweep.write(case, placements)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "op1db_lp_stress_dbm", LP_RAPP.op1db_dbm, 0.2)
    check_close(figures, "pin1db_lp_stress_dbm", LP_RAPP.pin1db_dbm, 0.2)
    check_close(figures, "settle_lp_db", 0.0, 1e-3)
    check_close(figures, "lv_peak_lp_v", 1.4, 1e-9)
    check_close(figures, "lv_peak_v", 1.4, 1e-9)
    check_close(figures, "op1db_dbm", REFERENCE.op1db_dbm, 0.2)


def test_lp_short_of_its_reach(case):
    print("An LP table ending at Pin 8 dBm, 4 dB past LP's 1 dB point, must fail")
    Sweep(stress=1, lp_rapp=LP_RAPP, lp_table=(-22.0, 4, LP_COARSE_DB, 23)).write(case)
    expect_failure(SCRIPT, case, "lp last step is only")


def test_lp_unsettled(case):
    rate = 0.03
    sweep = Sweep(stress=1, lp_rapp=LP_RAPP, lp_table=LP_TABLE)
    where = int(np.flatnonzero(sweep.lp_pin == 2.0)[0])
    print(f"LP step {where} (Pin 2 dBm), below LP's 1 dB point, creeping {rate} dB a cycle must fail")
    Sweep(stress=1, lp_rapp=LP_RAPP, lp_table=LP_TABLE, lp_envelope=creep(where, rate)).write(case)
    unsettled_step(case, "lp", where, window_change(creep(where, rate), where))


# Setup of the windows

def edit_setup(path, key, value):
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"{key} =")]
    if value is not None:
        lines.append(f"{key} = {value}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("key, value, reason", [
    ("window_cycles", None, "lacks window_cycles"),
    ("lp_window_cycles", None, "lacks lp_window_cycles"),
    ("window_cycles", "4x", "'4x' is not a number"),
    ("window_cycles", "3", "half the read span"),
    ("lp_window_cycles", "10", "exceed lp_step_cycles"),
])
def test_settle_setup(case, key, value, reason):
    print(f"compress_setup.txt with {key} = {value} must fail")
    Sweep().write(case)
    edit_setup(case / "compress_setup.txt", key, value)
    expect_failure(SCRIPT, case, reason)


# Stress peaks
# Every sample holds vddh_c at BASELINE, which puts BASELINE on every kind through the
# HV PMOS and the logic cell's PMOS. The placements below add known peaks.

BASELINE = 0.25
STEMS = ("lv_peak", "hv_gate_peak", "hv_vds_peak", "hv_drain_sub_peak")
LABELS = ("main", "lp", "off")


def lv_placements(value):
    # rfi is the gate of xmp, xmn and the bias diode, which also has it on its drain
    return [({"rfi": value}, {"lv_peak": value})]


def hv_gate_placements(value):
    # The cascode gate line also sits across the HV PMOS diode, value less BASELINE
    return [
        ({"xdut.xcore.bias": value}, {"hv_gate_peak": value, "hv_vds_peak": value - BASELINE,
                                      "hv_drain_sub_peak": value - BASELINE}),
    ]


def hv_vds_placements(value):
    # Raise the cascode gate halfway so that the gate terms stay below the drain swing
    return [
        ({"xdut.dp": value, "xdut.xcore.bias": value / 2},
         {"hv_vds_peak": value, "hv_gate_peak": value / 2, "hv_drain_sub_peak": value}),
        ({"xdut.dn": value, "xdut.xcore.bias": value / 2},
         {"hv_vds_peak": value, "hv_gate_peak": value / 2, "hv_drain_sub_peak": value}),
    ]


def drain_sub_placements(value):
    # Lift the cascode's gate and source halfway with its drain, so its bulk sees twice the rest
    return [
        ({"xdut.dn": value, "xdut.xcore.bias": value / 2, "xdut.xcore.mn": value / 2},
         {"hv_drain_sub_peak": value, "lv_peak": value / 2, "hv_gate_peak": value / 2, "hv_vds_peak": value / 2}),
    ]


PLACEMENTS = {
    "lv_peak": lv_placements,
    "hv_gate_peak": hv_gate_placements,
    "hv_vds_peak": hv_vds_placements,
    "hv_drain_sub_peak": drain_sub_placements,
}


def expected_peaks(contributions):
    expected = {}
    for stem in STEMS:
        for label in LABELS:
            found = [BASELINE] + [placed.get(stem, BASELINE) for placed in contributions[label]]
            expected[f"{stem}_{label}_v"] = max(found)
        expected[f"{stem}_v"] = max(expected[f"{stem}_{label}_v"] for label in LABELS)
    return expected


def check_peaks(figures, expected):
    for name, value in expected.items():
        assert name in figures, f"{name} missing"
        assert abs(figures[name] - value) < 1e-9, f"{name} = {figures[name]}, expected {value}"
    print("  " + ", ".join(f"{name} {figures[name]:g}" for name in expected))


@pytest.mark.parametrize("stem", STEMS)
def test_stress_peak_in_each_file(case, stem):
    print(f"{stem}: peaks of 1.0, 1.5 and 2.0 V rotated over the main, LP and off files")
    sweep = Sweep(stress=1)
    choices = PLACEMENTS[stem](1.0)
    for turn, values in enumerate(itertools.permutations((1.0, 1.5, 2.0))):
        placements = {}
        contributions = {}
        for offset, (label, value) in enumerate(zip(LABELS, values)):
            voltages, found = PLACEMENTS[stem](value)[(turn + offset) % len(choices)]
            placements[label] = [(sweep.middle_of(label, 3 + turn), voltages)]
            contributions[label] = [found]
        sweep.write(case, placements)
        print(f"  order {dict(zip(LABELS, values))}")
        check_peaks(measure_ok(SCRIPT, case), expected_peaks(contributions))


@pytest.mark.parametrize("first, second", [(1.2, 1.5), (1.5, 1.2)])
def test_stress_worst_device(case, first, second):
    print(f"LV drains of the two halves at {first} and {second} V in one step of the main run")
    sweep = Sweep(stress=1)
    index = sweep.middle_of("main", 10)
    placements = {"main": [(index, {"xdut.xcore.mp": first, "xdut.xcore.mn": second,
                                    "xdut.dp": first, "xdut.dn": second})]}
    sweep.write(case, placements)
    figures = measure_ok(SCRIPT, case)

    # Each LV drain is a Vds and a Vgd, and each cascode has its drain on its gate line and bulk
    check_close(figures, "lv_peak_main_v", max(first, second), 1e-9)
    check_close(figures, "hv_gate_peak_main_v", max(first, second), 1e-9)
    check_close(figures, "hv_drain_sub_peak_main_v", max(first, second), 1e-9)
    check_close(figures, "hv_vds_peak_main_v", BASELINE, 1e-9)


def test_stress_ignores_steps_past_reach(case):
    pin = pin_table(PIN_START, COARSE_STEPS, COARSE_DB, STEPS)
    last_step = int(np.flatnonzero(pin <= REFERENCE.pin1db_dbm + 6)[-1])
    print(f"Peaks in step {last_step} count, peaks of 5 V in step {last_step + 1} are ignored in every run")
    sweep = Sweep(stress=1)
    early = {"rfi": 1.2, "xdut.xcore.bias": 2.1}
    late = {"rfi": 5.0, "xdut.dn": 5.0, "xdut.xcore.bias": -5.0}
    placements = {
        label: [(sweep.middle_of(label, last_step + 1), late)] for label in LABELS
    }
    placements["main"].append((sweep.middle_of("main", last_step), early))
    sweep.write(case, placements)
    contributions = {
        "main": [{"lv_peak": 1.2, "hv_gate_peak": 2.1, "hv_vds_peak": 2.1 - BASELINE,
                  "hv_drain_sub_peak": 2.1 - BASELINE}],
        "lp": [],
        "off": [],
    }
    check_peaks(measure_ok(SCRIPT, case), expected_peaks(contributions))


def test_stress_peak_between_samples(case):
    amplitude = 1.3
    print(f"A {amplitude} V sine on rfi, 24.37 samples a cycle, reads its crest within 0.05 percent")
    sweep = Sweep(stress=1)
    sweep.write(case)
    time, _, _ = sweep.runs["off"]
    columns = sweep.columns("off")
    columns["rfi"] = amplitude * np.sin(2 * np.pi * FREQ * time + 0.37)
    write_data(case / "compress_off.txt", time, columns)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "lv_peak_off_v", amplitude, 5e-4 * amplitude)


def test_stress_figures_and_rating(case):
    print("Stress runs print the device counts of the netlist and the 12 V junction breakdown")
    Sweep(stress=1).write(case)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "stress_lv_devices", 5, 0)
    check_close(figures, "stress_hv_devices", 3, 0)
    check_close(figures, "hv_drain_sub_rating_v", 12.0, 0)


def test_stress_flat_probes(case):
    print("An off run whose probes all sit at 0 V must fail")
    sweep = Sweep(stress=1)
    sweep.write(case)
    time, _, _ = sweep.runs["off"]
    columns = {name: np.zeros(len(time)) for name in ("out",) + IP_NETS}
    write_data(case / "compress_off.txt", time, columns)
    expect_failure(SCRIPT, case, "probes carry nothing")


@pytest.mark.parametrize("label", LABELS)
def test_stress_uncovered_net(case, label):
    print(f"compress_{label}.txt without the logic cell's output net must fail")
    sweep = Sweep(stress=1)
    sweep.write(case)
    time, _, _ = sweep.runs[label]
    columns = sweep.columns(label)
    del columns["xdut.on"]
    write_data(case / f"compress_{label}.txt", time, columns)
    expect_failure(SCRIPT, case, "lacks column xdut.on")


def test_stress_missing_netlist(case):
    print("Stress runs without the run's netlist must fail")
    Sweep(stress=1).write(case)
    (case / "run.sp").unlink()
    expect_failure(SCRIPT, case, "run.sp is missing")


@pytest.mark.parametrize("label", ["lp", "off"])
def test_stress_missing_run(case, label):
    print(f"Stress runs without compress_{label}.txt must fail")
    Sweep(stress=1).write(case, skip=(label,))
    expect_failure(SCRIPT, case, "missing")
