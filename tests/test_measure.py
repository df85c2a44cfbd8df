# Known-answer tests of the measurement scripts

import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))

import tulip_measure as tm  # noqa: E402

FIGURE = re.compile(r"(\w+) = ([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)")
LOAD = 50.0


# Script runner

def run_script(script, folder, environment=None):
    if environment is None:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment["OPENBLAS_NUM_THREADS"] = "1"
    result = subprocess.run(
        [sys.executable, str(SCRIPTS / script)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=300,
    )
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("# "):
            continue
        match = FIGURE.fullmatch(line)
        assert match, f"{script} printed a stray line: {line!r}"
        assert match[1] not in figures, f"{script} printed {match[1]} twice"
        figures[match[1]] = float(match[2])
    return result, figures


def measure_ok(script, folder):
    result, figures = run_script(script, folder)
    assert result.returncode == 0, result.stderr
    return figures


def expect_failure(script, folder, reason, environment=None):
    result, figures = run_script(script, folder, environment)
    message = result.stderr.strip()
    print(f"  {script} exits {result.returncode}: {message}")
    assert result.returncode != 0
    assert figures == {}, f"figures printed despite the failure: {figures}"
    assert len(message.splitlines()) == 1, f"message is not one line: {message!r}"
    assert reason.lower() in message.lower(), f"expected '{reason}' in {message!r}"


def check_close(figures, name, expected, tolerance):
    print(f"  {name} = {figures[name]:.5f}, expected {expected:.5f} +- {tolerance:g}")
    assert abs(figures[name] - expected) <= tolerance


# File writers

def write_setup(path, values):
    path.write_text("".join(f"{key} = {value!r}\n" for key, value in values.items()))


def write_data(path, time, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + [columns[name] for name in columns])
    np.savetxt(path, table, fmt="%.15e", header=" ".join(names), comments="")


def dbm_to_amplitude(power_dbm):
    return math.sqrt(2 * LOAD * 1e-3 * 10 ** (power_dbm / 10))


def amplitude_to_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * LOAD) / 1e-3)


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

FREQ = 915e6
SAMPLES_PER_CYCLE = 24.37
STEP_CYCLES = 6
MEASURE_CYCLES = 4
REFERENCE = Rapp(gain_db=14.0, op1db_dbm=12.0)
PIN_START = -30.4
STEPS = 37


class Sweep:
    def __init__(self, rapp=REFERENCE, pin_start=PIN_START, steps=STEPS, pin_step=1.0, mode=1, gain=None):
        self.pin = pin_start + pin_step * np.arange(steps)
        if gain is None:
            self.amplitude = rapp.output(self.pin)
        else:
            self.amplitude = np.array([dbm_to_amplitude(power) for power in self.pin + gain])
        self.period = STEP_CYCLES / FREQ
        self.setup = {
            "freq_hz": FREQ,
            "step_cycles": STEP_CYCLES,
            "measure_cycles": MEASURE_CYCLES,
            "pin_start_dbm": pin_start,
            "pin_step_db": pin_step,
            "steps": steps,
            "load_ohm": LOAD,
            "mode": mode,
        }

        # End on the last sample before the sweep end, as linearize does
        step = 1 / (FREQ * SAMPLES_PER_CYCLE)
        self.time = np.arange(int(steps * self.period / step) + 1) * step
        self.step_of_sample = np.minimum((self.time / self.period).astype(int), steps - 1)

    def out(self, scale=1.0):
        amplitude = scale * self.amplitude[self.step_of_sample]
        phase = 2 * np.pi * FREQ * self.time
        return 0.02 + amplitude * (np.cos(phase + 0.7) + 0.05 * np.cos(3 * phase - 0.4))

    def probes(self):
        columns = {name: np.zeros(len(self.time)) for name in tm.PROBE_COLUMNS}
        for name in BIASED:
            columns[name] += BASELINE
        return columns

    def middle_of(self, step_index):
        return int(np.flatnonzero(self.step_of_sample == step_index)[len(self.time) // len(self.pin) // 2])

    def write(self, folder, placements=None, skip=()):
        placements = placements or {}
        write_setup(folder / "compress_setup.txt", self.setup)
        files = {"main": self.out(), "off": 0.001 * np.cos(2 * np.pi * FREQ * self.time)}
        if self.setup["mode"] == 1:
            files["lp"] = self.out(scale=0.5)
        for label, out in files.items():
            if label in skip:
                continue
            columns = {"out": out, **self.probes()}
            for index, voltages in placements.get(label, ()):
                for node, value in voltages.items():
                    columns[node][index] = value
            write_data(folder / f"compress_{label}.txt", self.time, columns)


# Stress placements as (node voltages, contribution to each kind)
# Every other sample holds BASELINE on the nodes in BIASED, which puts BASELINE on every kind.

BASELINE = 0.25
BIASED = ("pg_p", "pg_n", "vcas", "d_p", "d_n")

def lv_placements(value):
    return [
        ({"ga_p": value}, {"lv_peak": value}),
        ({"gb_n": value}, {"lv_peak": value}),
        ({"pg_p": value}, {"lv_peak": value}),
        ({"pd_n": value}, {"lv_peak": value}),
        ({"ps_p": value, "pg_p": value}, {"lv_peak": value}),
        ({"vsc": -value}, {"lv_peak": value}),
    ]


def hv_gate_placements(value):
    return [
        ({"vcas": value}, {"hv_gate_peak": value}),
        ({"vcas": -value, "d_p": 0.0, "d_n": 0.0}, {"hv_gate_peak": value}),
    ]


def hv_vds_placements(value):
    # Raise the cascode gate halfway so that the gate terms stay below the drain swing
    return [
        ({"d_p": value, "vcas": value / 2}, {"hv_vds_peak": value, "hv_gate_peak": value / 2}),
        ({"d_n": value, "vcas": value / 2}, {"hv_vds_peak": value, "hv_gate_peak": value / 2}),
    ]


PLACEMENTS = {
    "lv_peak": lv_placements,
    "hv_gate_peak": hv_gate_placements,
    "hv_vds_peak": hv_vds_placements,
}
STEMS = tuple(PLACEMENTS)
LABELS = ("main", "lp", "off")


# Waveform builders for the DFT

def synthetic_wave(samples_per_cycle, cycles, freq=FREQ):
    step = 1 / (freq * samples_per_cycle)
    time = np.arange(int(cycles * samples_per_cycle) + 1) * step
    phase = 2 * np.pi * freq * time
    values = 0.3 + 0.8 * np.cos(phase + 0.6) + 0.2 * np.cos(2 * phase - 1.1)
    return tm.Waveform(Path("synthetic"), time, step, {"x": values})


def check_phasor(found, amplitude, phase):
    error = abs(abs(found) / amplitude - 1)
    turn = abs(np.angle(found * np.exp(-1j * phase)))
    print(f"  amplitude {abs(found):.6f} (expected {amplitude}), phase error {turn:.2e} rad")
    assert error < 1e-3
    assert turn < 1e-3


# DFT

def test_dft_whole_samples_per_cycle():
    print("DFT with 32 samples a cycle over 5 cycles ending on the last sample")
    wave = synthetic_wave(32, 9)
    start = wave.stop - 5 / FREQ
    check_phasor(tm.phasor(wave, "x", FREQ, start, wave.stop), 0.8, 0.6)
    check_phasor(tm.phasor(wave, "x", 2 * FREQ, start, wave.stop), 0.2, -1.1)


@pytest.mark.parametrize("offset", [0.0, 0.13, 0.5, 0.81])
def test_dft_fractional_samples_per_cycle(offset):
    print(f"DFT with 23.37 samples a cycle, window edges {offset} of a sample off the grid")
    wave = synthetic_wave(23.37, 12)
    stop = wave.stop - (2 + offset) * wave.step
    for cycles in (3, 7):
        start = stop - cycles / FREQ
        check_phasor(tm.phasor(wave, "x", FREQ, start, stop), 0.8, 0.6)
        check_phasor(tm.phasor(wave, "x", 2 * FREQ, start, stop), 0.2, -1.1)


def test_dft_rejects_window_outside_data():
    print("DFT window reaching before the first sample must fail")
    wave = synthetic_wave(32, 4)
    with pytest.raises(tm.MeasureError):
        tm.phasor(wave, "x", FREQ, wave.start - 1e-10, wave.stop)


# Compression

def test_compression_known_answer(tmp_path):
    print("Rapp compressor with 14 dB gain and OP1dB 12 dBm, high power mode")
    sweep = Sweep()
    sweep.write(tmp_path)
    figures = measure_ok("compress_post.py", tmp_path)
    check_close(figures, "gain_ss_db", REFERENCE.gain_db, 0.01)
    check_close(figures, "op1db_dbm", REFERENCE.op1db_dbm, 0.2)
    check_close(figures, "pin1db_dbm", REFERENCE.pin1db_dbm, 0.2)
    check_close(figures, "gain_drop_db", REFERENCE.gain_drop(10.0), 0.02)
    pout_max = amplitude_to_dbm(REFERENCE.output(sweep.pin[-1]))
    check_close(figures, "pout_max_dbm", pout_max, 0.01)


def test_compression_gain_table(tmp_path):
    print("Gain table: 14.0 dB at step 0, 14.2 dB with a 14.6 dB step at Pin -4 dBm, "
          "then falling 0.8 dB a step from Pin -1 dBm")
    pin = -30.0 + np.arange(37)
    gain = np.where(pin <= -2, 14.2, 13.4 - 0.8 * (pin + 1))
    gain[0] = 14.0
    gain[pin == -4] = 14.6
    Sweep(pin_start=-30.0, gain=gain).write(tmp_path)
    figures = measure_ok("compress_post.py", tmp_path)

    # Cross 13.0 dB halfway from Pin -1 dBm (13.4 dB) to 0 dBm (12.6 dB)
    check_close(figures, "gain_ss_db", 14.0, 1e-3)
    check_close(figures, "pin1db_dbm", -0.5, 1e-3)
    check_close(figures, "op1db_dbm", 12.5, 1e-3)

    # Reach 10 dBm 0.8/1.4 of the way from Pout 9.2 dBm (14.2 dB) to 10.6 dBm (14.6 dB)
    check_close(figures, "gain_drop_db", 14.0 - (14.2 + 0.4 * 0.8 / 1.4), 1e-3)
    check_close(figures, "pout_max_dbm", 13.8, 1e-3)


def test_compression_low_power_short_of_10_dbm(tmp_path):
    print("Low power mode peaking below 10 dBm prints no gain_drop_db and needs no LP file")
    rapp = Rapp(gain_db=14.0, op1db_dbm=7.0)
    sweep = Sweep(rapp=rapp, pin_start=-35.4, mode=0)
    sweep.write(tmp_path)
    figures = measure_ok("compress_post.py", tmp_path)
    check_close(figures, "op1db_dbm", rapp.op1db_dbm, 0.2)
    assert "gain_drop_db" not in figures
    assert not any("_lp_" in name for name in figures)
    print("  no gain_drop_db and no LP figures")


def test_compression_high_power_short_of_10_dbm(tmp_path):
    print("High power mode peaking below 10 dBm must fail")
    Sweep(rapp=Rapp(gain_db=14.0, op1db_dbm=7.0), pin_start=-35.4).write(tmp_path)
    expect_failure("compress_post.py", tmp_path, "short of 10 dBm")


def test_compression_never_compresses(tmp_path):
    print("A sweep whose gain never falls 1 dB must fail")
    Sweep(rapp=Rapp(gain_db=14.0, op1db_dbm=40.0)).write(tmp_path)
    expect_failure("compress_post.py", tmp_path, "never falls")


def test_compression_starts_too_close(tmp_path):
    print("A sweep starting 20 dB below the 1 dB point must fail")
    Sweep(pin_start=-21.4, steps=28).write(tmp_path)
    expect_failure("compress_post.py", tmp_path, "below the 1 dB point")


def test_compression_ends_too_early(tmp_path):
    print("A sweep ending 2.6 dB past the 1 dB point must fail")
    Sweep(steps=33).write(tmp_path)
    expect_failure("compress_post.py", tmp_path, "past the 1 dB point")


# Stress peaks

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
def test_stress_peak_in_each_file(tmp_path, stem):
    print(f"{stem}: peaks of 1.0, 1.5 and 2.0 V rotated over the main, LP and off files")
    sweep = Sweep()
    choices = PLACEMENTS[stem](1.0)
    for turn, values in enumerate(itertools.permutations((1.0, 1.5, 2.0))):
        placements = {}
        contributions = {}
        for offset, (label, value) in enumerate(zip(LABELS, values)):
            voltages, found = PLACEMENTS[stem](value)[(turn + offset) % len(choices)]
            index = sweep.middle_of(3 + turn)
            placements[label] = [(index, voltages)]
            contributions[label] = [found]
        sweep.write(tmp_path, placements)
        print(f"  order {dict(zip(LABELS, values))}")
        check_peaks(measure_ok("compress_post.py", tmp_path), expected_peaks(contributions))


def test_stress_ignores_steps_past_reach(tmp_path):
    last_step = int(np.flatnonzero(PIN_START + np.arange(STEPS) <= REFERENCE.pin1db_dbm + 6)[-1])
    print(f"Peaks in step {last_step} count, peaks of 5 V in step {last_step + 1} are ignored in every run")
    sweep = Sweep()
    early = {"ga_n": 1.2, "vcas": 2.1}
    late = {"ga_p": 5.0, "d_n": 5.0, "vcas": -5.0}
    placements = {
        "main": [(sweep.middle_of(last_step), early), (sweep.middle_of(last_step + 1), late)],
        "lp": [(sweep.middle_of(last_step + 1), late)],
        "off": [(sweep.middle_of(last_step + 1), late)],
    }
    sweep.write(tmp_path, placements)
    contributions = {
        "main": [{"lv_peak": 1.2, "hv_gate_peak": 2.1}],
        "lp": [],
        "off": [],
    }
    check_peaks(measure_ok("compress_post.py", tmp_path), expected_peaks(contributions))


def test_stress_flat_probes(tmp_path):
    print("An off run whose probes all sit at 0 V must fail")
    sweep = Sweep()
    sweep.write(tmp_path)
    columns = {"out": np.zeros(len(sweep.time))}
    columns.update({name: np.zeros(len(sweep.time)) for name in tm.PROBE_COLUMNS})
    write_data(tmp_path / "compress_off.txt", sweep.time, columns)
    expect_failure("compress_post.py", tmp_path, "probes carry nothing")


def test_stress_counts_off_file(tmp_path):
    print("A peak at the first sample of the off run sets every overall figure")
    sweep = Sweep()
    placements = {
        "main": [(sweep.middle_of(10), {"ga_p": 1.1, "d_p": 2.0})],
        "lp": [(sweep.middle_of(20), {"pg_n": 1.3})],
        "off": [(0, {"ga_n": 3.0, "d_n": 4.0, "vcas": 3.5})],
    }
    sweep.write(tmp_path, placements)
    contributions = {
        "main": [{"lv_peak": 1.1, "hv_vds_peak": 2.0, "hv_gate_peak": 1.75}],
        "lp": [{"lv_peak": 1.3}],
        "off": [{"lv_peak": 3.0, "hv_vds_peak": 4.0, "hv_gate_peak": 3.5}],
    }
    check_peaks(measure_ok("compress_post.py", tmp_path), expected_peaks(contributions))


# Mismatch bench files

CYCLES = 20
STARTUP_CYCLES = 7


def write_mismatch_file(path, freq, out=0.7, hd2_dbc=-50.0, ip=0.01, in_=0.01, vp=1.0, vn=1.0):
    # Precede the window with cycles of other amplitudes to catch a misplaced window
    samples_per_cycle = 40.3
    step = 1 / (freq * samples_per_cycle)
    time = np.arange(int((CYCLES + STARTUP_CYCLES) * samples_per_cycle) + 1) * step
    settled = time > time[-1] - (CYCLES + 0.5) / freq
    scale = np.where(settled, 1.0, 1.7)
    skew = np.where(settled, 1.0, 1.3)
    phase = 2 * np.pi * freq * time
    second = out * 10 ** (hd2_dbc / 20)
    columns = {
        "out": 0.05 + scale * (out * np.cos(phase + 0.2) + second * np.cos(2 * phase + 0.9)),
        "ip": scale * skew * ip * np.cos(phase + 0.3),
        "in": -scale * in_ * np.cos(phase + 0.3),
        "vp": 1.2 + scale * vp * np.cos(phase - 0.1),
        "vn": 1.2 - scale * skew * vn * np.cos(phase - 0.1),
    }
    write_data(path, time, columns)


def write_mismatch(folder, first=None, second=None):
    write_setup(
        folder / "mismatch_setup.txt",
        {"freq1_hz": 868e6, "freq2_hz": 915e6, "measure_cycles": CYCLES, "load_ohm": LOAD},
    )
    write_mismatch_file(folder / "mismatch_f1.txt", 868e6, **(first or {}))
    write_mismatch_file(folder / "mismatch_f2.txt", 915e6, **(second or {}))


# Imbalance

def test_imbalance_balanced(tmp_path):
    print("Balanced halves read 0 dB, with out at 0.7 V and the pins 1.5 dB apart")
    pins = {"vn": 10 ** (1.5 / 20)}
    write_mismatch(tmp_path, pins, pins)
    figures = measure_ok("mismatch_post.py", tmp_path)
    for suffix in ("_868", "_915", ""):
        check_close(figures, f"imbalance_db{suffix}", 0.0, 0.01)
        check_close(figures, f"pin_ratio_db{suffix}", -1.5, 0.002)
    for suffix in ("_868", "_915"):
        check_close(figures, f"pout_dbm{suffix}", amplitude_to_dbm(0.7), 0.005)


@pytest.mark.parametrize(
    "half, expected", [("ip", 0.172), ("in_", -0.172)], ids=["ip", "in"]
)
def test_imbalance_two_percent(tmp_path, half, expected):
    print(f"A 2 percent larger {half.rstrip('_')} reads {expected:+.3f} dB")
    write_mismatch(tmp_path, None, {half: 0.0102})
    figures = measure_ok("mismatch_post.py", tmp_path)
    check_close(figures, "imbalance_db_915", expected, 0.002)
    check_close(figures, "imbalance_db", expected, 0.002)
    check_close(figures, "imbalance_db_868", 0.0, 0.01)

    print("  the same offset at 868 MHz only leaves imbalance_db at 0")
    write_mismatch(tmp_path, {half: 0.0102}, None)
    figures = measure_ok("mismatch_post.py", tmp_path)
    check_close(figures, "imbalance_db_868", expected, 0.002)
    check_close(figures, "imbalance_db", 0.0, 0.01)


# Second harmonic

@pytest.mark.parametrize("worse", ["868", "915"])
def test_hd2_worst_of(tmp_path, worse):
    levels = {"868": -55.0, "915": -55.0}
    levels[worse] = -40.0
    print(f"HD2 of {levels['868']} dBc at 868 MHz and {levels['915']} dBc at 915 MHz")
    write_mismatch(tmp_path, {"hd2_dbc": levels["868"]}, {"hd2_dbc": levels["915"]})
    figures = measure_ok("mismatch_post.py", tmp_path)
    check_close(figures, "hd2_dbc_868", levels["868"], 0.05)
    check_close(figures, "hd2_dbc_915", levels["915"], 0.05)
    check_close(figures, "hd2_dbc", -40.0, 0.05)


# Broken inputs

def garble(path):
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[len(lines) // 2].split()
    fields[1] = "0.1O5e-3"
    lines[len(lines) // 2] = " ".join(fields) + "\n"
    path.write_text("".join(lines))


def shorten_row(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[len(lines) // 2] = " ".join(lines[len(lines) // 2].split()[:-1]) + "\n"
    path.write_text("".join(lines))


def drop_column(name):
    def damage(path):
        rows = [line.split() for line in path.read_text().splitlines()]
        index = rows[0].index(name)
        path.write_text("".join(" ".join(row[:index] + row[index + 1 :]) + "\n" for row in rows))

    return damage


def shift_time(fraction):
    def damage(path):
        rows = [line.split() for line in path.read_text().splitlines()]
        middle = len(rows) // 2
        step = float(rows[2][0]) - float(rows[1][0])
        rows[middle][0] = repr(float(rows[middle][0]) + fraction * step)
        path.write_text("".join(" ".join(row) + "\n" for row in rows))

    return damage


def keep_header(path):
    path.write_text(path.read_text().splitlines()[0] + "\n")


DAMAGES = {
    "missing": (lambda path: path.unlink(), "missing"),
    "empty": (lambda path: path.write_text(""), "empty"),
    "header only": (keep_header, "fewer than two rows"),
    "garbled number": (garble, "not a number"),
    "short row": (shorten_row, "fields"),
    "non-uniform time": (shift_time(1e-3), "not uniform"),
    "non-increasing time": (shift_time(-1.5), "does not increase"),
}

COMPRESS_FILES = {
    "compress_main.txt": "out",
    "compress_lp.txt": "vcas",
    "compress_off.txt": "pd_n",
}
MISMATCH_FILES = {"mismatch_f1.txt": "in", "mismatch_f2.txt": "vp"}

BROKEN = [
    (script, name, damage)
    for script, files in (("compress_post.py", COMPRESS_FILES), ("mismatch_post.py", MISMATCH_FILES))
    for name in files
    for damage in list(DAMAGES) + ["missing column"]
]


@pytest.mark.parametrize("script, name, damage", BROKEN)
def test_broken_data_file(tmp_path, script, name, damage):
    print(f"{script} with {name} {damage} must fail")
    if script == "compress_post.py":
        Sweep().write(tmp_path)
        column = COMPRESS_FILES[name]
    else:
        write_mismatch(tmp_path)
        column = MISMATCH_FILES[name]
    if damage == "missing column":
        drop_column(column)(tmp_path / name)
        reason = f"lacks column {column}"
    else:
        action, reason = DAMAGES[damage]
        action(tmp_path / name)
    expect_failure(script, tmp_path, reason)


SETUP_DAMAGES = {
    "missing": (lambda path: path.unlink(), "missing"),
    "empty": (lambda path: path.write_text(""), "empty"),
    "missing key": (lambda path: path.write_text(path.read_text().split("\n", 1)[1]), "lacks"),
    "garbled value": (lambda path: path.write_text(path.read_text().replace("50.0", "5O.0")), "not a number"),
}


@pytest.mark.parametrize(
    "script, damage", list(itertools.product(("compress_post.py", "mismatch_post.py"), SETUP_DAMAGES))
)
def test_broken_setup_file(tmp_path, script, damage):
    print(f"{script} with its setup file {damage} must fail")
    if script == "compress_post.py":
        Sweep().write(tmp_path)
        path = tmp_path / "compress_setup.txt"
    else:
        write_mismatch(tmp_path)
        path = tmp_path / "mismatch_setup.txt"
    action, reason = SETUP_DAMAGES[damage]
    action(path)
    expect_failure(script, tmp_path, reason)


@pytest.mark.parametrize("script", ["compress_post.py", "mismatch_post.py"])
def test_run_folder_unset(tmp_path, script):
    print(f"{script} without SIGNOFF_DIR must fail")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    expect_failure(script, tmp_path, "SIGNOFF_DIR", environment)


def test_compress_truncated_sweep(tmp_path):
    print("compress_main.txt that stops inside the last step must fail")
    Sweep().write(tmp_path)
    path = tmp_path / "compress_main.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-60]))
    expect_failure("compress_post.py", tmp_path, "inside step")
