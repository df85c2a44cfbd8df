# Tests of the model's block decks and result readers

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from helpers import CASES, ROOT
from model import blocks

HEADER = CASES / "model_header.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
needs_kit = pytest.mark.skipif(
    not (shutil.which("ngspice") and os.path.isdir(os.path.join(PDK_ROOT, "ihp-sg13g2"))),
    reason="needs ngspice and the ihp-sg13g2 kit",
)


def write_header(folder):
    path = folder / "header.spice"
    path.write_text(HEADER.read_text().replace("{pdk_root}", PDK_ROOT))
    return path


def write_sparams(path, freqs=None, damage=None):
    freqs = np.linspace(*blocks.BAND_HZ, blocks.BAND_POINTS) if freqs is None else freqs
    columns = [freqs] + [np.full(len(freqs), 0.1 * (k + 1)) for k in range(len(blocks.SPARAM_COLUMNS))]
    lines = ["frequency " + " ".join(blocks.SPARAM_COLUMNS)]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in np.column_stack(columns)]
    if damage == "word":
        lines[5] = lines[5].replace(lines[5].split()[3], "abc", 1)
    if damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[3], "nan", 1)
    if damage == "overflow":
        lines[5] = lines[5].replace(lines[5].split()[3], "1e999", 1)
    if damage == "short":
        lines[5] = " ".join(lines[5].split()[:-1])
    if damage == "scale":
        lines[0] = lines[0].replace("frequency", "time")
    path.write_text("\n".join(lines) + "\n")


# Fixture and header

def test_fixture_split():
    print("the fixture's output network is the bond wires and the balun, and the rest feeds the blocks")
    supply, output = blocks.split_fixture(blocks.fixture_lines())
    names = sorted(line.split()[0] for line in output)
    print(f"  output: {' '.join(names)}")
    assert names == sorted(["Lwop", "Rwop", "Lwon", "Rwon", "Lb1", "Rb1", "Cb1", "Cb2", "Lb2", "Rb2"])
    assert not any(line.startswith("Xdut") for line in supply)
    assert any(line.startswith("Lws1") for line in supply)
    assert not any(line.lower().startswith(".include") for line in supply + output)


def test_fixture_without_port():
    print("a fixture whose output network misses the balun port must fail")
    with pytest.raises(blocks.BlockError, match="does not reach the balun port"):
        blocks.split_fixture(blocks.fixture_lines(CASES / "model_fixture_open.sp"))


def test_top_subckt():
    print("the whole-circuit deck takes tulip_top's own subcircuit")
    text = blocks.top_subckt()
    assert text.startswith(".subckt tulip_top")
    assert text.rstrip().endswith(".ends tulip_top")
    assert "Xpredrv" in text and ".include" not in text


def test_mismatch_header():
    print("a mismatch header switches the four device libraries and sets the seed")
    text = blocks.mismatch_header(HEADER.read_text(), 1007)
    print("  " + " | ".join(line.split()[-1] for line in text.splitlines() if line.startswith(".lib")))
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert text.count("_mismatch") == 4
    assert "hbt_typ\n" in text and "seed=1007 " in text


@pytest.mark.parametrize("damage, reason", [("seed", "sets no seed"), ("library", "names 3 of the four")])
def test_mismatch_header_broken(damage, reason):
    print(f"a header with no {damage} must fail")
    text = HEADER.read_text()
    if damage == "seed":
        text = text.replace("seed=1 ", "")
    else:
        text = "\n".join(line for line in text.splitlines() if "cornerRES" not in line)
    with pytest.raises(blocks.BlockError, match=reason):
        blocks.mismatch_header(text, 3)


# Result files

def test_sparams_read(case):
    print("an S-parameter file over the band reads back its four complex terms")
    write_sparams(case / "block_hp.txt")
    freq, s = blocks.read_sparams(case / "block_hp.txt")
    assert len(freq) == blocks.BAND_POINTS
    assert s[0, 0, 0] == pytest.approx(0.1 + 0.2j)
    assert s[0, 1, 0] == pytest.approx(0.5 + 0.6j)
    assert s[0, 0, 1] == pytest.approx(0.3 + 0.4j)


@pytest.mark.parametrize(
    "damage, reason",
    [
        ("missing", "missing"),
        ("word", "garbled"),
        ("nan", "garbled"),
        ("overflow", "not finite"),
        ("short", "garbled"),
        ("scale", "first column"),
        ("band", "does not span"),
    ],
)
def test_sparams_broken(case, damage, reason):
    print(f"an S-parameter file that is {damage} must fail")
    path = case / "block_hp.txt"
    if damage == "band":
        write_sparams(path, np.linspace(865e6, 915e6, 51))
    elif damage != "missing":
        write_sparams(path, damage=damage)
    with pytest.raises(blocks.BlockError, match=reason):
        blocks.read_sparams(path)


def write_halves(path, freqs=(868e6, 915e6), p=1.0, n=-1.0):
    lines = ["frequency p_re p_im n_re n_im"]
    lines += [f"{freq:.15e} {p:.6e} 0 {n:.6e} 0" for freq in freqs]
    path.write_text("\n".join(lines) + "\n")


def test_halves_read(case):
    print("a halves file gives p over n at 868 and 915 MHz")
    write_halves(case / "halves.txt", (868e6, 890e6, 915e6), 1.02, -1.0)
    ratios = blocks.read_halves(case / "halves.txt")
    assert ratios[868e6] == pytest.approx(-1.02)
    assert ratios[915e6] == pytest.approx(-1.02)


@pytest.mark.parametrize("damage, reason", [("point", "no point at 915"), ("zero", "carries nothing"), ("missing", "missing")])
def test_halves_broken(case, damage, reason):
    print(f"a halves file with {damage} must fail")
    path = case / "halves.txt"
    if damage == "point":
        write_halves(path, (868e6, 900e6))
    elif damage == "zero":
        write_halves(path, n=0.0)
    with pytest.raises(blocks.BlockError, match=reason):
        blocks.read_halves(path)


@pytest.mark.parametrize("damage, reason", [("truncated", "ends at"), ("jitter", "not uniform"), ("column", "lacks vout")])
def test_sweep_broken(case, damage, reason):
    print(f"a transfer-curve file that is {damage} must fail")
    freq = blocks.GAIN_FREQS_HZ[1]
    count = (blocks.LEAD_CYCLES + blocks.SWEEP_STEPS * blocks.STEP_CYCLES) * blocks.POINTS_PER_CYCLE + 1
    time = np.arange(count) / (freq * blocks.POINTS_PER_CYCLE)
    wave = np.sin(2 * np.pi * freq * time)
    names = ["time", "vin", "vmid", "vout"]
    table = np.column_stack([time, wave, 2 * wave, 3 * wave])
    if damage == "truncated":
        table = table[: count // 2]
    if damage == "jitter":
        table[100, 0] += 0.2 / (freq * blocks.POINTS_PER_CYCLE)
    if damage == "column":
        names[3] = "vother"
    np.savetxt(case / "sweep.txt", table, fmt="%.15e", header=" ".join(names), comments="")
    with pytest.raises(blocks.BlockError, match=reason):
        blocks.read_sweep(case / "sweep.txt")


# ngspice runs

@needs_kit
def test_failed_deck(case):
    print("an ngspice error must fail the run")
    deck = blocks.Deck("broken", "broken deck\nR1 a 0 1k\nXmissing a 0 nosuchcell\n.control\nop\n.endc\n.end\n", ("broken.txt",))
    blocks.prepare(case)
    with pytest.raises(blocks.BlockError, match="broken"):
        blocks.run_deck(case, deck)


@needs_kit
def test_deck_without_result(case):
    print("a deck that writes no result must fail")
    deck = blocks.Deck("quiet", "quiet deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n", ("quiet.txt",))
    blocks.prepare(case)
    with pytest.raises(blocks.BlockError, match="wrote no quiet.txt"):
        blocks.run_deck(case, deck)


def run_bench(case, environment):
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    figures = [line for line in result.stdout.splitlines() if not line.startswith("#")]
    return result, figures


def test_bench_without_environment(case):
    print("the bench outside signoff, with no run folder, must fail")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result, figures = run_bench(case, environment)
    assert result.returncode != 0 and figures == []
    assert "SIGNOFF_DIR is not set" in result.stderr


@needs_kit
def test_bench_with_missing_cell(case):
    print("the bench on a netlist without tulip_core must fail and print no figure")
    environment = dict(
        os.environ,
        SIGNOFF_DIR=str(case),
        SIGNOFF_HEADER=str(write_header(case)),
        SIGNOFF_NETLIST=str(CASES / "model_netlist_no_core.spice"),
        SIGNOFF_CORNER="tt",
    )
    result, figures = run_bench(case, environment)
    assert result.returncode != 0 and figures == []
    assert "ngspice failed" in result.stderr
