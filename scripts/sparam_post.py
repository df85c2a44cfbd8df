#!/usr/bin/env python3
# Stability factors over the wide sweep

import sys

import numpy as np

import tulip_measure as tm

PARTS = ("s11", "s12", "s21", "s22")


def read_matrix(path):
    # Return the frequencies and the four complex S-parameters
    columns = tuple(f"{part}_{side}" for part in PARTS for side in ("re", "im"))
    freq, table = tm.read_table(path, "frequency", columns)
    if not freq[0] > 0:
        raise tm.MeasureError(f"{path}: the sweep starts at {freq[0]:g} Hz")
    return freq, {part: table[f"{part}_re"] + 1j * table[f"{part}_im"] for part in PARTS}


def stability(s):
    # Return Rollett K and the stability factor mu at every frequency
    delta = s["s11"] * s["s22"] - s["s12"] * s["s21"]
    loop = np.abs(s["s12"] * s["s21"])
    if not np.all(loop > 0):
        raise tm.MeasureError("S12*S21 is zero, so K is undefined")
    rollett = (1 - np.abs(s["s11"]) ** 2 - np.abs(s["s22"]) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    mu = (1 - np.abs(s["s11"]) ** 2) / (np.abs(s["s22"] - delta * np.conj(s["s11"])) + loop)
    return rollett, mu


NETWORK = ("vdp", "vdn", "idp", "idn", "vout", "dp", "dn")
NETWORK_HZ = 915e6


def read_network(path, at=NETWORK_HZ):
    # Return the complex phasors of the output network run at the frequency at
    columns = tuple(f"{name}_{side}" for name in NETWORK for side in ("re", "im"))
    freq, table = tm.read_table(path, "frequency", columns)
    rows = [index for index, value in enumerate(freq) if abs(value - at) < 1e3]
    if len(rows) != 1:
        raise tm.MeasureError(f"{path}: {len(rows)} rows at {at / 1e6:g} MHz, not one")
    row = rows[0]
    return {name: complex(table[f"{name}_re"][row], table[f"{name}_im"][row]) for name in NETWORK}


def network(phasors, load=50.0):
    # Return (efficiency, drain ratio in dB) of the output network
    # The standalone copy is driven by sources whose current i(V) flows into
    # their plus pin, so the power into the network is -Re(V conj(I))/2 a drain.
    into = -0.5 * sum((phasors[f"v{side}"] * phasors[f"i{side}"].conjugate()).real for side in ("dp", "dn"))
    if not into > 0:
        raise tm.MeasureError(f"the drains deliver {into:g} W into the output network")
    port = 0.5 * abs(phasors["vout"]) ** 2 / load
    if not all(abs(phasors[name]) > 0 for name in ("dp", "dn")):
        raise tm.MeasureError("a drain of the whole circuit carries no signal")
    return port / into, tm.ratio_db(abs(phasors["dp"]), abs(phasors["dn"]))


def measure(folder):
    efficiency, ratio = network(read_network(folder / "network.txt"))
    tm.note(f"network.txt at {NETWORK_HZ / 1e6:.0f} MHz: efficiency {efficiency:.4f}, drain ratio {ratio:+.4f} dB")
    figures = [("net_eff", efficiency), ("drain_ratio_db", ratio)]

    freq, s = read_matrix(folder / "sparam_wide.txt")
    tm.note(f"sparam_wide.txt: {len(freq)} points from {freq[0]:.4e} to {freq[-1]:.4e} Hz")
    rollett, mu = stability(s)

    # Report where each factor is least
    for name, values in (("k_min", rollett), ("mu_min", mu)):
        index = int(np.argmin(values))
        tm.note(f"{name}: {values[index]:.6g} at {freq[index]:.4e} Hz")
        figures.append((name, float(values[index])))
        if name == "k_min":
            figures.append(("k_min_ghz", float(freq[index]) / 1e9))
    return figures


if __name__ == "__main__":
    sys.exit(tm.run(measure))
