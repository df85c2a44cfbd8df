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


def measure(folder):
    freq, s = read_matrix(folder / "sparam_wide.txt")
    tm.note(f"sparam_wide.txt: {len(freq)} points from {freq[0]:.4e} to {freq[-1]:.4e} Hz")
    rollett, mu = stability(s)

    # Report where each factor is least
    figures = []
    for name, values in (("k_min", rollett), ("mu_min", mu)):
        index = int(np.argmin(values))
        tm.note(f"{name}: {values[index]:.6g} at {freq[index]:.4e} Hz")
        figures.append((name, float(values[index])))
    return figures


if __name__ == "__main__":
    sys.exit(tm.run(measure))
