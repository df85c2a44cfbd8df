#!/usr/bin/env python3
# Datasheet plots from the recorded runs

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator
import numpy as np

import datasheet_records as dr
import tulip_measure as tm

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / dr.RECORDS
DOC = ROOT / "doc"
SIZE = (6, 4)
DPI = 100
BAND_MHZ = (865, 923)
MODES = {1: ("HP", "tab:red"), 0: ("LP", "tab:blue")}

# Limits drawn on the plots, from the specification's rows
S11_LIMIT_DB = -10
HD2_LIMIT_DBC = -40
HD2_STRETCH_DBC = -50
IMBALANCE_LIMIT_DB = 0.3
BACKOFF_LEVEL_DBM = 1


def footer(figure, run):
    figure.text(0.01, 0.01, f"{run}, corner tt. {dr.VIEW.capitalize()}.", fontsize=7, color="0.35")


def save(figure, name, title, comment, sources):
    path = DOC / name
    metadata = {
        "Title": title,
        "Software": "scripts/datasheet_plots.py (make datasheet-plots)",
        "Source": ", ".join(str(source.relative_to(ROOT)) for source in sources),
        "Description": " ".join(comment),
    }
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    print(f"# wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)", flush=True)


def by_mode(table, mode):
    keep = table["mode"] == mode
    if not np.any(keep):
        raise tm.MeasureError(f"no rows of mode {mode}")
    return {name: values[keep] for name, values in table.items()}


def gain_plot():
    source = RECORDS / "sheet_gain.csv"
    comment, table = dr.read_csv(source, ("mode", "freq_mhz", "s21_db", "s11_db"))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for mode, (label, colour) in MODES.items():
        rows = by_mode(table, mode)
        ghz = rows["freq_mhz"] / 1e3
        upper.plot(ghz, rows["s21_db"], color=colour, label=label)
        lower.plot(ghz, rows["s11_db"], color=colour, label=label)
    for axes in (upper, lower):
        axes.axvspan(BAND_MHZ[0] / 1e3, BAND_MHZ[1] / 1e3, color="0.9", zorder=0)
        axes.grid(True, color="0.85", linewidth=0.5)
    lower.axhline(S11_LIMIT_DB, color="0.3", linestyle=":", linewidth=1)
    upper.set_ylabel("S21 (dB)")
    lower.set_ylabel("S11 (dB)")
    lower.set_xlabel("Frequency (GHz)")
    lower.set_xlim(table["freq_mhz"].min() / 1e3, table["freq_mhz"].max() / 1e3)
    upper.legend(loc="upper right", fontsize=8)
    upper.set_title("Small-signal gain and input match (shaded: 865 to 923 MHz)", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "sheet_sparam run of make datasheet-records")
    save(figure, "sheet_gain.png", "tulip-drive gain and S11 against frequency", comment, [source])


def power_plot():
    sweep_source = RECORDS / "sheet_power.csv"
    point_source = RECORDS / "sheet_compression.csv"
    comment, table = dr.read_csv(sweep_source, ("mode", "pin_dbm", "pout_dbm", "gain_db"))
    _, points = dr.read_csv(point_source, ("mode", "pin1db_dbm", "op1db_dbm"))
    figure, left = plt.subplots(figsize=SIZE)
    right = left.twinx()
    for mode, (label, colour) in MODES.items():
        rows = by_mode(table, mode)
        point = by_mode(points, mode)
        pin1db, op1db = float(point["pin1db_dbm"][0]), float(point["op1db_dbm"][0])
        left.plot(rows["pin_dbm"], rows["pout_dbm"], color=colour, label=f"{label} output power")
        right.plot(rows["pin_dbm"], rows["gain_db"], color=colour, linestyle="--", label=f"{label} gain")
        left.plot([pin1db], [op1db], marker="o", color=colour, markerfacecolor="white")
        left.annotate(f"{label} 1 dB point\n{op1db:.1f} dBm out", (pin1db, op1db), textcoords="offset points",
                      xytext=(-95, 8) if mode else (10, -34), fontsize=8, color=colour,
                      arrowprops={"arrowstyle": "-", "color": colour, "linewidth": 0.7})
    left.set_xlabel("Available input power, differential (dBm)")
    left.set_ylabel("Output power into 50 ohm (dBm)")
    right.set_ylabel("Gain (dB)")
    left.set_ylim(-35, 25)
    right.set_ylim(-20, 40)
    left.grid(True, color="0.85", linewidth=0.5)
    handles = left.get_legend_handles_labels()
    more = right.get_legend_handles_labels()
    left.legend(handles[0] + more[0], handles[1] + more[1], loc="lower right", fontsize=7, ncol=2)
    left.set_title("Output power and gain at 915 MHz", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "sheet_power run of make datasheet-records")
    save(figure, "sheet_power.png", "tulip-drive output power and gain against drive", comment,
         [sweep_source, point_source])


def dc_power_plot():
    sweep_source = RECORDS / "sheet_power.csv"
    backoff_source = RECORDS / "sheet_backoff.csv"
    comment, table = dr.read_csv(sweep_source, ("mode", "pout_dbm", "pvddh_mw", "pdc_mw"))
    backoff_comment, backoff = dr.read_csv(backoff_source, ("p_hp_mw", "p_lp_mw"))
    figure, axes = plt.subplots(figsize=SIZE)
    for mode, (label, colour) in MODES.items():
        rows = by_mode(table, mode)
        axes.plot(rows["pout_dbm"], rows["pdc_mw"], color=colour, label=f"{label} total")
        axes.plot(rows["pout_dbm"], rows["pvddh_mw"], color=colour, linestyle=":", label=f"{label} vddh")
        total = float(backoff[f"p_{label.lower()}_mw"][0])
        axes.plot([BACKOFF_LEVEL_DBM], [total], marker="s", color=colour, markerfacecolor="white")
        axes.annotate(f"{total:.1f} mW", (BACKOFF_LEVEL_DBM, total), textcoords="offset points", xytext=(6, -12),
                      fontsize=8, color=colour)
    axes.axvline(BACKOFF_LEVEL_DBM, color="0.3", linestyle=":", linewidth=1)
    axes.set_xlabel("Output power into 50 ohm (dBm)")
    axes.set_ylabel("DC power (mW)")
    axes.set_xlim(-25, 18)
    axes.set_ylim(0, None)
    axes.grid(True, color="0.85", linewidth=0.5)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title("DC power at 915 MHz (squares: backoff testbench at 1 dBm)", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "sheet_power and backoff runs of make datasheet-records")
    save(figure, "sheet_dcpower.png", "tulip-drive DC power against output power", comment + backoff_comment,
         [sweep_source, backoff_source])


def mismatch_plot():
    source = RECORDS / "sheet_mismatch.csv"
    names = ("sample", "imbalance_db_868", "imbalance_db_915", "hd2_dbc_868", "hd2_dbc_915")
    comment, table = dr.read_csv(source, names)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    sample = table["sample"]
    for freq, marker in (("868", "o"), ("915", "^")):
        left.plot(sample, table[f"imbalance_db_{freq}"], marker, markersize=4, fillstyle="none",
                  label=f"{freq} MHz")
        right.plot(sample, table[f"hd2_dbc_{freq}"], marker, markersize=4, fillstyle="none", label=f"{freq} MHz")
    for level in (-IMBALANCE_LIMIT_DB, IMBALANCE_LIMIT_DB):
        left.axhline(level, color="0.3", linestyle=":", linewidth=1)
    right.axhline(HD2_LIMIT_DBC, color="0.3", linestyle=":", linewidth=1)
    right.axhline(HD2_STRETCH_DBC, color="0.3", linestyle="--", linewidth=0.8)
    left.set_ylim(-0.4, 0.4)
    right.set_ylim(-56, -36)
    left.set_ylabel("Imbalance, half p over half n (dB)")
    right.set_ylabel("Second harmonic (dBc)")
    for axes in (left, right):
        axes.set_xlabel("Mismatch sample")
        axes.grid(True, color="0.85", linewidth=0.5)
        axes.legend(loc="best", fontsize=7)
        axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    left.set_title("Imbalance at 7 dBm\n(dotted: bound on mean and 3 sigma)", fontsize=9)
    right.set_title("Second harmonic at 7 dBm\n(dotted: limit, dashed: stretch)", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, f"mismatch run of make datasheet-records, {len(sample)} samples")
    save(figure, "sheet_mismatch.png", "tulip-drive mismatch samples", comment, [source])


def main():
    try:
        for plot in (gain_plot, power_plot, dc_power_plot, mismatch_plot):
            plot()
    except tm.MeasureError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
