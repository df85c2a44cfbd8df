# Known-answer tests of the stability factors

import re

import numpy as np
import pytest

from helpers import ROOT, check_close, expect_failure, measure_ok, write_data

SCRIPT = "sparam_post.py"
FREQS = np.logspace(7, 10, 7)

# Hand-worked two-ports at one frequency as (S11, S12, S21, S22, K, mu)
# With S11 = 0.5j, mu would read 1.038 if S11 were not conjugated.
STABLE = (0.5j, 0.05, 4.0, 0.4, 1.675, 0.75 / (abs(0.3 - 0.1j) + 0.2))
MARGINAL = (0.5, 0.2, 4.0, 0.4, 0.59375, 0.5)
PASSIVE = (0.1, 0.05, 0.05, 0.1, (1 - 0.01 - 0.01 + 0.0075**2) / 0.005, 0.99 / (abs(0.1 - 0.0075 * 0.1) + 0.0025))


def write_sweep(folder, points):
    # points maps a frequency index to a two-port, every other frequency gets PASSIVE
    columns = {f"{part}_{side}": np.zeros(len(FREQS)) for part in ("s11", "s12", "s21", "s22") for side in ("re", "im")}
    for index in range(len(FREQS)):
        values = points.get(index, PASSIVE)[:4]
        for part, value in zip(("s11", "s12", "s21", "s22"), values):
            columns[f"{part}_re"][index] = np.real(value)
            columns[f"{part}_im"][index] = np.imag(value)
    write_data(folder / "sparam_wide.txt", FREQS, columns, scale="frequency")
    write_network(folder, NETWORK)


# A hand-worked output network run at 915 MHz: 2.5 mW into the drains (0.5 V
# and 5 mA in phase on each), 0.9 mW into 50 ohm at the port (0.3 V), so an
# efficiency of 0.36; drains of 1 and 0.9 V give a ratio of 0.9151 dB.
NETWORK = {"vdp": 0.5, "vdn": -0.5, "idp": -0.005, "idn": 0.005, "vout": 0.3j, "dp": 1.0, "dn": -0.9}


def write_network(folder, phasors, freq=915e6):
    columns = {}
    for name, value in phasors.items():
        # 868 MHz carries a decoy that the figures must not read
        columns[f"{name}_re"] = np.array([0.1, complex(value).real])
        columns[f"{name}_im"] = np.array([0.0, complex(value).imag])
    write_data(folder / "network.txt", np.array([868e6, freq]), columns, scale="frequency")


def test_network_known_answer(case):
    print("2.5 mW into the drains and 0.9 mW at the port: efficiency 0.36, drain ratio 0.9151 dB")
    write_sweep(case, {})
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "net_eff", 0.36, 1e-5)
    check_close(figures, "drain_ratio_db", 20 * np.log10(1 / 0.9), 1e-4)


@pytest.mark.parametrize(
    "damage, reason",
    [("missing", "missing"), ("garbled", "not a number"), ("reversed", "deliver"), ("dead", "no signal"),
     ("elsewhere", "0 rows at 915 MHz")],
)
def test_network_broken(case, damage, reason):
    print(f"network.txt {damage} must fail")
    write_sweep(case, {})
    path = case / "network.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        fields = lines[-1].split()
        fields[3] = "0.5x"
        lines[-1] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "reversed":
        write_network(case, dict(NETWORK, idp=0.005, idn=-0.005))
    elif damage == "dead":
        write_network(case, dict(NETWORK, dn=0.0))
    else:
        write_network(case, NETWORK, freq=923e6)
    expect_failure(SCRIPT, case, reason)


@pytest.mark.parametrize("two_port", [STABLE, MARGINAL], ids=["stable", "marginal"])
def test_stability_known_answer(case, two_port):
    print(f"S11 {two_port[0]}, S12 {two_port[1]}, S21 {two_port[2]}, S22 {two_port[3]} at one frequency")
    write_sweep(case, {3: two_port})
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "k_min", two_port[4], 1e-6)
    check_close(figures, "mu_min", two_port[5], 1e-6)


@pytest.mark.parametrize("order", [(1, 5), (5, 1)])
def test_stability_worst_of(case, order):
    print(f"The stable two-port at point {order[0]} and the marginal one at point {order[1]}")
    write_sweep(case, {order[0]: STABLE, order[1]: MARGINAL})
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "k_min", MARGINAL[4], 1e-6)
    check_close(figures, "mu_min", MARGINAL[5], 1e-6)
    check_close(figures, "k_min_ghz", FREQS[order[1]] / 1e9, 1e-6)


def test_stability_unilateral(case):
    print("S12 of zero leaves K undefined and must fail")
    write_sweep(case, {2: (0.5, 0.0, 4.0, 0.4)})
    expect_failure(SCRIPT, case, "S12*S21 is zero")


@pytest.mark.parametrize(
    "damage, reason",
    [("missing", "missing"), ("column", "lacks column s21_im"), ("garbled", "not a number"), ("order", "does not increase")],
)
def test_stability_broken_file(case, damage, reason):
    print(f"sparam_wide.txt {damage} must fail")
    write_sweep(case, {})
    path = case / "sparam_wide.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "column":
        path.write_text("\n".join(line.rsplit(" ", 3)[0] for line in lines) + "\n")
    elif damage == "garbled":
        fields = lines[3].split()
        fields[2] = "0.1O5"
        lines[3] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    else:
        lines[2], lines[3] = lines[3], lines[2]
        path.write_text("\n".join(lines) + "\n")
    expect_failure(SCRIPT, case, reason)


def test_sparam_deck_load_is_the_fixture():
    print("The sparam deck's copy of the output bond wires and balun equals the fixture's output lines")
    from model import blocks

    deck = (ROOT / "benches" / "sparam.sp").read_text()
    body = re.search(r"^\.subckt fixture_load rfo_p rfo_n out\n(.*?)^\.ends fixture_load", deck, re.M | re.S)
    assert body, "benches/sparam.sp holds no .subckt fixture_load"
    copy = [line.split() for line in body.group(1).splitlines() if line.strip() and not line.startswith("*")]
    _, output = blocks.split_fixture(blocks.fixture_lines())
    fixture = [line.split() for line in output if line.split()[:2] != ["Rload", "out"]]
    assert sorted(copy) == sorted(fixture), f"copy {copy} differs from the fixture's {fixture}"
