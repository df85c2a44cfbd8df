# Known-answer tests of the waveform reader and DFT, and of broken inputs

import itertools
import os
from pathlib import Path

import numpy as np
import pytest

from helpers import expect_failure

import tulip_measure as tm
from test_compress import Sweep
from test_mismatch import write_mismatch
from test_startup import write_startup

FREQ = 915e6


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

# Each script with a writer of good inputs, its data files with a column to drop, and its setup file
SCRIPTS = {
    "compress_post.py": (
        lambda folder: Sweep(stress=1).write(folder),
        {"compress_main.txt": "drain_n", "compress_lp.txt": "xdut.xcore.bias", "compress_off.txt": "xdut.on"},
        "compress_setup.txt",
    ),
    "mismatch_post.py": (
        write_mismatch,
        {"mismatch_f1.txt": "@r.xdut.xomatch.xtn.r1[i]", "mismatch_f2.txt": "vp"},
        "mismatch_setup.txt",
    ),
    "startup_post.py": (
        write_startup,
        {"startup_hp.txt": "iref", "startup_lp.txt": "@c.xdut.xomatch.xlp.c2[i]"},
        "startup_setup.txt",
    ),
}

BROKEN = [
    (script, name, damage)
    for script, (_, files, _) in SCRIPTS.items()
    for name in files
    for damage in list(DAMAGES) + ["missing column"]
]


@pytest.mark.parametrize("script, name, damage", BROKEN)
def test_broken_data_file(case, script, name, damage):
    print(f"{script} with {name} {damage} must fail")
    writer, files, _ = SCRIPTS[script]
    writer(case)
    if damage == "missing column":
        drop_column(files[name])(case / name)
        reason = f"lacks column {files[name]}"
    else:
        action, reason = DAMAGES[damage]
        action(case / name)
    expect_failure(script, case, reason)


SETUP_DAMAGES = {
    "missing": (lambda path: path.unlink(), "missing"),
    "empty": (lambda path: path.write_text(""), "empty"),
    "missing key": (lambda path: path.write_text(path.read_text().split("\n", 1)[1]), "lacks"),
    "garbled value": (lambda path: path.write_text(path.read_text().replace(" = ", " = 1O", 1)), "not a number"),
}


@pytest.mark.parametrize("script, damage", list(itertools.product(SCRIPTS, SETUP_DAMAGES)))
def test_broken_setup_file(case, script, damage):
    print(f"{script} with its setup file {damage} must fail")
    writer, _, setup = SCRIPTS[script]
    writer(case)
    action, reason = SETUP_DAMAGES[damage]
    action(case / setup)
    expect_failure(script, case, reason)


@pytest.mark.parametrize("script", list(SCRIPTS) + ["sparam_post.py"])
def test_run_folder_unset(case, script):
    print(f"{script} without SIGNOFF_DIR must fail")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    expect_failure(script, case, "SIGNOFF_DIR", environment)
