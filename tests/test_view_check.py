# Known-answer tests of the view check

import os
import shutil

import numpy as np
import pytest

from helpers import CASES, expect_failure
from model import blocks
import view_check

PDK_ROOT = os.environ.get("PDK_ROOT", "")
needs_kit = pytest.mark.skipif(
    not (shutil.which("ngspice") and os.path.isdir(os.path.join(PDK_ROOT, "ihp-sg13g2"))),
    reason="needs ngspice and the ihp-sg13g2 kit",
)

CORE = ".subckt tulip_core inp inn dp dn vss\n{body}.ends tulip_core\n"
NETLIST = "* cells\n.subckt tulip_coil a b\nL1 a b 1n\n.ends tulip_coil\n" + CORE.format(body="X0 dp inp vss vss sg13_lv_nmos w=1.7u l=0.18u m=2\n")
EXTRACTION = "* per finger\n" + CORE.format(body="X0 dp inp vss vss sg13_lv_nmos w=1.7u l=0.18u\nX1 vss inp dp vss sg13_lv_nmos w=1.7u l=0.18u\n")


def write_band(path, s21=None, damage=None):
    # Write a band run as wrdata does, S21 set where given and 0.1 elsewhere
    freqs = np.linspace(*blocks.BAND_HZ, blocks.BAND_POINTS)
    table = np.full((len(freqs), len(blocks.SPARAM_COLUMNS)), 0.1)
    for freq, value in (s21 or {}).items():
        k = int(np.argmin(np.abs(freqs - freq)))
        table[k, blocks.SPARAM_COLUMNS.index("s21_re")] = value.real
        table[k, blocks.SPARAM_COLUMNS.index("s21_im")] = value.imag
    lines = ["frequency " + " ".join(blocks.SPARAM_COLUMNS)]
    lines += [" ".join(f"{value:.15e}" for value in [freq, *row]) for freq, row in zip(freqs, table)]
    if damage == "word":
        lines[4] = lines[4].replace(lines[4].split()[5], "abc", 1)
    if damage == "short":
        lines = lines[:30]
    if damage == "column":
        lines[0] = lines[0].replace("s21_im", "s21_xx")
    if damage == "zero":
        k = int(np.argmin(np.abs(freqs - 915e6))) + 1
        fields = lines[k].split()
        fields[5] = fields[6] = "0"
        lines[k] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


# Reading a run

def test_gains_known_answer(case):
    print("S21 of 3+4j at 868 MHz reads 13.979 dB and -0.1j at 915 MHz reads -20 dB")
    write_band(case / "whole_hp.txt", {868e6: 3 + 4j, 915e6: -0.1j})
    gains = view_check.read_gains(case / "whole_hp.txt")
    print(f"  {gains}")
    assert gains[868e6] == pytest.approx(20 * np.log10(5), abs=1e-9)
    assert gains[915e6] == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("damage, reason", [
    ("word", "garbled"),
    ("short", "does not span the band"),
    ("column", "lacks s21_im"),
    ("zero", "S21 is zero"),
])
def test_gains_broken(case, damage, reason):
    print(f"a band run with {damage} damage must fail")
    write_band(case / "whole_hp.txt", damage=damage)
    with pytest.raises(blocks.BlockError, match=reason):
        view_check.read_gains(case / "whole_hp.txt")


def test_gains_missing_file(case):
    print("a band run that was never written must fail")
    with pytest.raises(blocks.BlockError, match="missing"):
        view_check.read_gains(case / "whole_hp.txt")


# Picking the delta

@pytest.mark.parametrize("merged, per_finger, expected", [
    ({868e6: 20.00, 915e6: 20.30}, {868e6: 19.95, 915e6: 20.50}, -0.20),
    ({868e6: 20.30, 915e6: 20.00}, {868e6: 20.50, 915e6: 19.95}, -0.20),
    ({868e6: 20.40, 915e6: 20.00}, {868e6: 20.10, 915e6: 20.05}, 0.30),
    ({868e6: 20.00, 915e6: 20.40}, {868e6: 20.05, 915e6: 20.10}, 0.30),
])
def test_delta_larger_magnitude(merged, per_finger, expected):
    print(f"the delta of larger magnitude is {expected:+.2f} dB whichever frequency holds it")
    assert view_check.gain_delta(merged, per_finger) == pytest.approx(expected)


def test_delta_missing_frequency():
    print("a view without its 915 MHz gain must fail")
    with pytest.raises(view_check.ViewError, match="lacks"):
        view_check.gain_delta({868e6: 20.0}, {868e6: 20.0, 915e6: 20.0})


def test_figures_not_finite():
    print("a gain that is not finite must fail")
    gains = {"merged": {868e6: float("nan"), 915e6: 20.0}, "per_finger": {868e6: 20.0, 915e6: 20.0}}
    with pytest.raises(view_check.ViewError, match="not finite"):
        view_check.figures(gains)


# Swapping the core

def test_swap_core():
    print("the netlist's tulip_core is replaced by the extraction's and the other cells are kept")
    swapped = view_check.swap_core(NETLIST, EXTRACTION)
    assert "X1 vss inp dp vss sg13_lv_nmos" in swapped
    assert "m=2" not in swapped
    assert swapped.startswith("* cells\n.subckt tulip_coil a b\nL1 a b 1n\n.ends tulip_coil\n")
    assert swapped.count(".subckt tulip_core") == 1


@pytest.mark.parametrize("netlist, extraction, reason", [
    (NETLIST.replace("tulip_core", "tulip_other"), EXTRACTION, "netlist holds 0"),
    (NETLIST + CORE.format(body=""), EXTRACTION, "netlist holds 2"),
    (NETLIST, "* empty\n", "extraction holds 0"),
    (NETLIST, EXTRACTION.replace(" vss\n", " vss sub\n", 1), "ports differ"),
])
def test_swap_core_broken(netlist, extraction, reason):
    print(f"a swap must fail where the {reason}")
    with pytest.raises(view_check.ViewError, match=reason):
        view_check.swap_core(netlist, extraction)


def test_missing_extraction(case):
    print("a missing per-finger extraction must fail")
    (case / "cells.spice").write_text(NETLIST)
    with pytest.raises(OSError):
        view_check.write_netlists(case, case / "cells.spice", case / "none.spice")


# The whole script

def test_script_without_environment(case):
    print("the check outside signoff, with no run folder, must fail")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    expect_failure("view_check.py", case, "SIGNOFF_DIR is not set", environment)


def test_script_netlist_without_core(case):
    print("the check on a netlist without tulip_core must fail before any run")
    environment = dict(
        os.environ,
        SIGNOFF_DIR=str(case),
        SIGNOFF_HEADER=str(CASES / "model_header.spice"),
        SIGNOFF_NETLIST=str(CASES / "model_netlist_no_core.spice"),
    )
    expect_failure("view_check.py", case, "holds 0 tulip_core", environment)


@needs_kit
def test_failed_run(case):
    print("an ngspice run that fails must fail the view")
    header = case / "header.spice"
    header.write_text((CASES / "model_header.spice").read_text().replace("{pdk_root}", PDK_ROOT))
    with pytest.raises(blocks.BlockError, match="ngspice failed"):
        view_check.run_view(case, "merged", header, CASES / "model_netlist_no_core.spice")
