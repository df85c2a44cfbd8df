#!/usr/bin/env python3
# Datasheet records

import argparse
import csv
import io
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

import compress_post as cp
import tulip_measure as tm

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build/records")
RECORDS = Path("doc/records")
LEDGER = OUT / "runs.json"
CORNER = "tt"
SAMPLES = 30
CORES = 2
VIEW = "extracted core, other blocks schematic"
TARGET = "make datasheet-records"

SWEEP_KEYS = cp.SWEEP_KEYS + ("load_ohm",)
MODES = {"hp": 1, "lp": 0}
FIGURE = re.compile(rf"(\w+) = ({tm.NUMBER.pattern})")
SAMPLE_FOLDER = re.compile(r"tt_sample_(\d+)")
SEED = re.compile(r"(?m)^\.option\b.*\bseed=(\d+)")

# Figures of the backoff testbench kept for the datasheet
BACKOFF_FIGURES = ("p_hp_mw", "p_lp_mw", "vddh_hp_mw", "vddl_hp_mw", "vddh_lp_mw", "vddl_lp_mw",
                   "pin_hp_dbm", "pin_lp_dbm", "ratio")

# Bias figures of the startup testbench at every corner, from its post-processor and its deck
BIAS_POST_FIGURES = ("iref_v", "seg_a_ma", "seg_b_ma")
BIAS_DECK_FIGURES = ("pq_mw",)
LIMITS = Path("signoff/tulip.limits.toml")

# Supply figures of the idle deck at every corner, and the drift of each reading with its power
IDLE_FIGURES = ("ivddh_hp_ma", "ivddl_hp_ma", "p_hp_mw", "ivddh_lp_ma", "ivddl_lp_ma", "p_lp_mw",
                "ivddh_off_ua", "ivddl_off_ua", "p_off_uw", "ivddh_off_ref_ua", "ivddl_off_ref_ua", "p_off_ref_uw",
                "iref_off_v", "drift_hp_uw", "drift_lp_uw", "drift_off_nw", "drift_noref_nw")
IDLE_DRIFTS = (("drift_hp_uw", "p_hp_mw"), ("drift_lp_uw", "p_lp_mw"), ("drift_off_nw", "p_off_uw"),
               ("drift_noref_nw", "p_noref_uw"))

# Largest change of a power between the two windows, as a share of it
SETTLED = 1e-3

# Figures of each mismatch sample, at the two frequencies
SAMPLE_FIGURES = ("imbalance_db_868", "imbalance_db_915", "hd2_dbc_868", "hd2_dbc_915",
                  "pout_dbm_868", "pout_dbm_915", "imbalance_db", "hd2_dbc")


@dataclass
class Run:
    name: str
    config: str
    cores: int
    extra: tuple = ()
    every_corner: bool = False

    def arguments(self):
        corner = () if self.every_corner else ("--corner", CORNER)
        return ["signoff", "sim", self.config, self.name, *corner, *self.extra]

    def command(self):
        return self.arguments() + ["-j", str(self.cores), "--out", str(OUT / self.name)]

    def quoted(self):
        # The command as a reader would type it, without the core count and folder
        return " ".join(self.arguments())


# The short records share the cores, then the mismatch run takes both
RUNS = (
    (Run("sheet_sparam", "records/tulip_sheet.toml", 1), Run("sheet_power", "records/tulip_sheet.toml", 1),
     Run("backoff", "signoff/tulip.toml", 1), Run("startup", "signoff/tulip.toml", 1, every_corner=True),
     Run("sheet_idle", "records/tulip_sheet.toml", 1, every_corner=True)),
    (Run("mismatch", "signoff/tulip.toml", 2, ("--samples", str(SAMPLES))),),
)
RUN_NAMES = tuple(run.name for group in RUNS for run in group)


# Readers

def read_figures(path, names):
    # Return {name: value} of lines 'name = number', each wanted name exactly once
    found = {}
    for line, text in tm.read_lines(path):
        match = FIGURE.fullmatch(text.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise tm.MeasureError(f"{path} line {line}: {match[1]} is printed twice")
        found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise tm.MeasureError(f"{path} lacks {', '.join(missing)}")
    return found


def read_sparam(path):
    # Return the frequencies and S11 and S21 in dB
    freq, table = tm.read_table(path, "frequency", ("s11_re", "s11_im", "s21_re", "s21_im"))
    if not freq[0] > 0:
        raise tm.MeasureError(f"{path}: the sweep starts at {freq[0]:g} Hz")
    s11 = np.abs(table["s11_re"] + 1j * table["s11_im"])
    s21 = np.abs(table["s21_re"] + 1j * table["s21_im"])
    if not (np.all(s11 > 0) and np.all(s21 > 0)):
        raise tm.MeasureError(f"{path}: an S-parameter is zero")
    return freq, 20 * np.log10(s11), 20 * np.log10(s21)


def window_mean(wave, name, start, stop):
    # Return the mean of a column over [start, stop], interpolating at both edges
    if not stop > start:
        raise tm.MeasureError(f"{wave.path}: empty window {start:.6e} to {stop:.6e} s")
    tolerance = tm.JITTER * wave.step
    if start < wave.start - tolerance or stop > wave.stop + tolerance:
        raise tm.MeasureError(f"{wave.path}: window {start:.6e} to {stop:.6e} s lies outside the data")
    inside = (wave.time > start + tolerance) & (wave.time < stop - tolerance)
    time_points = np.concatenate(([start], wave.time[inside], [stop]))
    values = np.interp(time_points, wave.time, wave[name])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time_points)) / 2 / (stop - start))


def step_powers(wave, sweep, load):
    # Return Pout and each supply's mean power in mW over every step's measured cycles
    pout, ends = cp.measure_steps(wave, sweep, load)
    span = sweep.window / sweep.freq
    supplies = {"pvddh": [], "pvddl": [], "drift": []}
    for last in ends:
        stop = float(wave.time[last])
        start = stop - span
        middle = stop - span / 2
        for name in ("pvddh", "pvddl"):
            supplies[name].append(1e3 * window_mean(wave, name, start, stop))

        # Change of the total DC power between the halves of the window
        halves = [sum(window_mean(wave, name, begin, end) for name in ("pvddh", "pvddl"))
                  for begin, end in ((start, middle), (middle, stop))]
        supplies["drift"].append(1e3 * (halves[1] - halves[0]))
    return pout, {name: np.array(values) for name, values in supplies.items()}


def sweep_setup(path):
    # Build the compress bench's sweep from a record's setup file
    setup = tm.read_setup(path, SWEEP_KEYS)
    return cp.Sweep(dict(setup, stress_step_cycles=1, mode=1, stress=0)), tm.positive(setup["load_ohm"], "load_ohm")


def rounded(values, digits):
    return tuple(round(float(value), digits) for value in values)


def power_records(folder):
    # Return the step rows and the compression rows of both modes
    sweep, load = sweep_setup(folder / "sheet_power_setup.txt")
    steps = []
    points = []
    for label, mode in MODES.items():
        wave = tm.read_data(folder / f"sheet_power_{label}.txt", ("out", "pvddh", "pvddl"))
        pout, supplies = step_powers(wave, sweep, load)
        gain = pout - sweep.pin
        pin1db, op1db = tm.compression_point(sweep.pin, pout)
        tm.note(f"{label}: gain {gain[0]:.3f} dB, 1 dB point at Pin {pin1db:.3f} dBm, Pout {op1db:.3f} dBm")
        points.append((mode, *rounded((gain[0], pin1db, op1db), 3)))
        for k in range(sweep.steps):
            total = supplies["pvddh"][k] + supplies["pvddl"][k]
            values = (sweep.pin[k], pout[k], gain[k], supplies["pvddh"][k], supplies["pvddl"][k], total)
            steps.append((mode, k, *rounded(values, 3), *rounded((supplies["drift"][k],), 4)))
    return steps, points


def sample_records(folder, samples):
    # Return one row a mismatch sample, in sample order, with its seed
    found = {}
    for path in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if not match:
            continue
        number = int(match[1])
        figures = read_figures(path / "post.log", SAMPLE_FIGURES)
        deck = path / "run.sp"
        seeds = SEED.findall(deck.read_text()) if deck.is_file() else []
        if len(seeds) != 1:
            raise tm.MeasureError(f"{deck} does not give one seed")
        found[number] = (number, int(seeds[0]), *rounded((figures[name] for name in SAMPLE_FIGURES), 5))
    if sorted(found) != list(range(1, samples + 1)):
        missing = sorted(set(range(1, samples + 1)) - set(found))
        raise tm.MeasureError(f"{folder}: samples {missing or sorted(found)} missing or unexpected, "
                              f"{samples} needed")
    seeds = [row[1] for row in found.values()]
    if len(set(seeds)) != len(seeds):
        raise tm.MeasureError(f"{folder}: two samples share a seed")
    return [found[number] for number in sorted(found)]


def imbalance_bounds(path):
    # Return signoff's mean less and plus three sigma of the imbalance row, from its values.csv
    path = Path(path)
    if not path.is_file():
        raise tm.MeasureError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "imbalance"]
    if len(rows) != 2 or not all("3sigma" in row.get("where", "") for row in rows):
        raise tm.MeasureError(f"{path} does not hold the two 3sigma values of the imbalance row")
    values = sorted(tm.parse_number(row["value"], path, "imbalance") for row in rows)
    return values[0], values[1]


def idle_records(folders):
    # Return one row a corner of the idle deck's figures, each reading settled
    rows = []
    for corner, folder in folders.items():
        figures = read_figures(Path(folder) / "run.log", IDLE_FIGURES)
        powers = {
            "p_hp_mw": figures["p_hp_mw"] * 1e-3,
            "p_lp_mw": figures["p_lp_mw"] * 1e-3,
            "p_off_uw": figures["p_off_uw"] * 1e-6,
            "p_noref_uw": (figures["p_off_uw"] - figures["p_off_ref_uw"]) * 1e-6,
        }
        for drift, power in IDLE_DRIFTS:
            scale = 1e-6 if drift.endswith("_uw") else 1e-9
            change = figures[drift] * scale
            if not powers[power] > 0:
                raise tm.MeasureError(f"{corner}: {power} is {powers[power]:g} W")
            if abs(change) > SETTLED * powers[power]:
                raise tm.MeasureError(f"{corner}: {drift} is {figures[drift]:g}, more than "
                                      f"{SETTLED * 100:g} percent of {power}, so the reading has not settled")
        tm.note(f"sheet_idle {corner}: HP {figures['p_hp_mw']:.3f} mW, LP {figures['p_lp_mw']:.3f} mW, "
                f"disabled {figures['p_off_uw']:.2f} uW of which the reference draws {figures['p_off_ref_uw']:.2f} uW")
        rows.append((corner, *(figures[name] for name in IDLE_FIGURES)))
    return rows


def worst_sample(rows, column):
    # Return the row with the highest value in a column
    if not rows:
        raise tm.MeasureError("no samples")
    return max(rows, key=lambda row: row[column])


# CSV files

def write_csv(path, comment, header, rows):
    width = len(header)
    if any(len(row) != width for row in rows):
        raise tm.MeasureError(f"{path}: a row does not have {width} fields")
    text = io.StringIO()
    for line in comment:
        text.write(f"# {line}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(rows)
    path.write_text(text.getvalue())
    print(f"# wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({len(rows)} rows)", flush=True)


def read_csv(path, columns):
    # Return (comment lines, {column: values}) of a record, every wanted column numeric
    path = Path(path)
    lines = [text for _, text in tm.read_lines(path)]
    comment = [line[2:] for line in lines if line.startswith("# ")]
    body = [line for line in lines if not line.startswith("#")]
    if not comment:
        raise tm.MeasureError(f"{path} does not say where it came from")
    rows = list(csv.reader(body))
    if len(rows) < 2:
        raise tm.MeasureError(f"{path} holds no rows")
    header = rows[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise tm.MeasureError(f"{path} lacks column {', '.join(missing)}")
    table = {name: [] for name in columns}
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise tm.MeasureError(f"{path} row {line}: {len(row)} fields, header has {len(header)}")
        for name in columns:
            table[name].append(tm.parse_number(row[header.index(name)].strip(), path, line))
    return comment, {name: np.array(values) for name, values in table.items()}


# Runs

def commit():
    found = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    name = found.stdout.strip() or "unknown"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def run_one(run):
    started = datetime.now(timezone.utc)
    print(f"start  {run.name}: {' '.join(run.command())}", flush=True)
    clock = time.monotonic()
    done = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - clock
    (ROOT / OUT / f"{run.name}.log").write_text(done.stdout + done.stderr)
    print(f"done   {run.name} in {seconds:.0f} s, exit {done.returncode}", flush=True)
    return run.name, {
        "command": run.quoted(),
        "started": started.strftime("%Y-%m-%d %H:%M UTC"),
        "seconds": round(seconds),
        "cores": run.cores,
        "exit": done.returncode,
    }


def chosen_runs(only=None):
    # Return the groups of runs, less those not named in only
    if not only:
        return [list(group) for group in RUNS]
    unknown = sorted(set(only) - set(RUN_NAMES))
    if unknown:
        raise tm.MeasureError(f"no run {', '.join(unknown)}, the runs are {', '.join(RUN_NAMES)}")
    groups = [[run for run in group if run.name in only] for group in RUNS]
    return [group for group in groups if group]


def merged_ledger(old, entries):
    # Return the ledger with the new entries in place of the old ones
    # Ledgers written before runs could be repeated alone hold one commit for all runs, which each
    # old entry takes as its own.
    runs = {}
    for name, entry in (old or {}).get("runs", {}).items():
        runs[name] = dict(entry)
        runs[name].setdefault("commit", old.get("commit", "unknown"))
    runs.update(entries)
    return {"runs": runs}


def run_all(only=None):
    groups = chosen_runs(only)
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    ledger_path = ROOT / LEDGER
    old = json.loads(ledger_path.read_text()) if only and ledger_path.is_file() else None
    revision = commit()
    entries = {}
    for group in groups:
        with ThreadPoolExecutor(max_workers=CORES) as pool:
            for name, entry in pool.map(run_one, group):
                entries[name] = dict(entry, commit=revision)
    ledger_path.write_text(json.dumps(merged_ledger(old, entries), indent=1) + "\n")
    print(f"# wrote {LEDGER}", flush=True)


# Collection

def origin(ledger, name, extra="", corners=CORNER):
    entry = ledger["runs"].get(name)
    if entry is None:
        raise tm.MeasureError(f"{LEDGER} has no run {name}")
    revision = entry.get("commit", ledger.get("commit", "unknown"))
    if entry["exit"] != 0:
        tm.note(f"{name} ended with exit {entry['exit']}, see {OUT / (name + '.log')}")
    minutes = entry["seconds"] / 60
    return [
        f"Written by scripts/datasheet_records.py ({TARGET}) from `{entry['command']}`{extra}",
        f"at commit {revision}, started {entry['started']}, {minutes:.1f} min on {entry['cores']} "
        f"core{'s' if entry['cores'] > 1 else ''}, exit {entry['exit']}",
        f"Corner{'s' if ',' in corners else ''} {corners}. View: {VIEW}.",
    ]


def run_folder(name, corner=CORNER):
    folder = ROOT / OUT / name / "spec" / name / corner
    if not folder.is_dir():
        raise tm.MeasureError(f"{folder.relative_to(ROOT)} does not exist")
    return folder


def collect():
    ledger = json.loads((ROOT / LEDGER).read_text())
    records = ROOT / RECORDS
    records.mkdir(parents=True, exist_ok=True)

    # Gain and input match
    rows = []
    folder = run_folder("sheet_sparam")
    for label, mode in MODES.items():
        freq, s11, s21 = read_sparam(folder / f"sheet_sparam_{label}.txt")
        tm.note(f"sheet_sparam {label}: {len(freq)} points from {freq[0] / 1e9:.2f} to {freq[-1] / 1e9:.2f} GHz")
        rows += [(mode, *rounded((f / 1e6, a, b), 4)) for f, a, b in zip(freq, s21, s11)]
    write_csv(records / "sheet_gain.csv", origin(ledger, "sheet_sparam"),
              ("mode", "freq_mhz", "s21_db", "s11_db"), rows)

    # Power sweeps
    steps, points = power_records(run_folder("sheet_power"))
    comment = origin(ledger, "sheet_power")
    write_csv(records / "sheet_power.csv", comment,
              ("mode", "step", "pin_dbm", "pout_dbm", "gain_db", "pvddh_mw", "pvddl_mw", "pdc_mw", "drift_mw"), steps)
    write_csv(records / "sheet_compression.csv", comment, ("mode", "gain_ss_db", "pin1db_dbm", "op1db_dbm"), points)

    # Backoff figures at 1 dBm output
    figures = read_figures(run_folder("backoff") / "run.log", BACKOFF_FIGURES)
    write_csv(records / "sheet_backoff.csv", origin(ledger, "backoff"), BACKOFF_FIGURES,
              [tuple(figures[name] for name in BACKOFF_FIGURES)])

    # Bias at every corner
    corners = [corner["name"] for corner in tomllib.loads((ROOT / LIMITS).read_text())["corner"]]
    corner_list = ", ".join(corners)
    rows = []
    for corner in corners:
        folder = run_folder("startup", corner)
        figures = read_figures(folder / "post.log", BIAS_POST_FIGURES)
        figures.update(read_figures(folder / "run.log", BIAS_DECK_FIGURES))
        rows.append((corner, *(figures[name] for name in BIAS_POST_FIGURES + BIAS_DECK_FIGURES)))
    write_csv(records / "sheet_bias.csv", origin(ledger, "startup", corners=corner_list),
              ("corner",) + BIAS_POST_FIGURES + BIAS_DECK_FIGURES, rows)

    # Supply current in each mode and disabled, at every corner
    rows = idle_records({corner: run_folder("sheet_idle", corner) for corner in corners})
    write_csv(records / "sheet_idle.csv", origin(ledger, "sheet_idle", corners=corner_list),
              ("corner",) + IDLE_FIGURES, rows)

    # Mismatch samples
    rows = sample_records(ROOT / OUT / "mismatch" / "spec" / "mismatch", SAMPLES)
    low, high = imbalance_bounds(ROOT / OUT / "mismatch" / "spec" / "values.csv")
    column = 2 + SAMPLE_FIGURES.index("hd2_dbc")
    worst = worst_sample(rows, column)
    tm.note(f"mismatch: {len(rows)} samples, highest second harmonic {worst[column]:.2f} dBc in sample {worst[0]}")
    comment = origin(ledger, "mismatch", f", {SAMPLES} samples with the fixed seeds in column seed")
    comment.append(f"signoff's imbalance_db mean less and plus three sigma: {low:.4f} and {high:.4f} dB")
    write_csv(records / "sheet_mismatch.csv", comment, ("sample", "seed") + SAMPLE_FIGURES, rows)


def main():
    parser = argparse.ArgumentParser(description="datasheet records")
    parser.add_argument("step", choices=("run", "collect", "all"), nargs="?", default="all")
    parser.add_argument("--only", action="append", choices=RUN_NAMES, metavar="NAME",
                        help="run only this record (repeatable) and keep the others' runs; "
                             f"one of {', '.join(RUN_NAMES)}")
    arguments = parser.parse_args()
    try:
        if arguments.step in ("run", "all"):
            run_all(arguments.only)
        if arguments.step in ("collect", "all"):
            collect()
    except (tm.MeasureError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"datasheet_records.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
