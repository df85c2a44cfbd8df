#!/usr/bin/env python3
# tulip-drive crossing runs

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/tulip_crossings.toml"
LIMITS = "signoff/tulip.limits.toml"
OUT = Path("build/crossings")
DOCUMENT = Path("doc/crossings.rst")

MOST_WORKERS = 3

# A compress figure with this in its name is taken as the drain swing
SWING = re.compile(r"swing")


@dataclass
class Crossing:
    name: str
    why_supplies: str
    why_benches: str


@dataclass
class Job:
    crossing: str
    benches: tuple
    at: tuple = ()


@dataclass
class Outcome:
    job: Job
    seconds: float = 0.0
    code: int = 0
    bench_lines: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    errors: list = field(default_factory=list)


CROSSINGS = (
    Crossing(
        "x_slow_cold",
        "Both supplies are high, because the drive bound and the cascode lines then put the most voltage across the devices.",
        "startup checks the reference mirror and cascode bias at their slowest, and compress the drive bound and stress.",
    ),
    Crossing(
        "x_slow_hot",
        "Both supplies are high, because the drive bound lets the drains swing furthest there.",
        "compress checks the drive bound and stress.",
    ),
    Crossing(
        "x_fast_hot",
        "Both supplies are low, because hot fast devices then have the least headroom and the bias the least gate drive.",
        "sparam checks gain and match, startup the bias at 1.08 V, and backoff the low-power ratio.",
    ),
    Crossing(
        "x_ss_bcs_cold",
        "Both supplies are low, because slow devices into the lowest load resistance then give the least gain and headroom.",
        "sparam checks gain and S11 with the tanks pulled up by low capacitance, and startup the bias at its coldest.",
    ),
    Crossing(
        "x_ss_bcs_hot",
        "Both supplies are low, for the same reason as at x_ss_bcs_cold, and the gain is lowest of all here.",
        "sparam checks gain and match, and backoff the low-power reach.",
    ),
    Crossing(
        "x_ff_wcs_cold",
        "Both supplies are high, because fast devices into the highest load resistance then give the most gain and the least stability margin.",
        "sparam checks Rollett K and S11 with the tanks pulled down by high capacitance, and startup the highest quiescent current.",
    ),
    Crossing(
        "x_ff_wcs_hot",
        "Both supplies are high, for the same reason as at x_ff_wcs_cold.",
        "sparam checks Rollett K and match, and startup the quiescent current and settling.",
    ),
)

# Hold mode and vdd on the compress jobs
# The low-power sweep only feeds the stretch row op1db_lp, and without vdd signoff runs the
# stress rows a second time at the 3.6 V that the corner already has.
HIGH_POWER_AT_3V6 = ("mode=1", "vdd=3.6")

# Longest first, so that the compress jobs start at once
JOBS = (
    Job("x_slow_cold", ("compress",), HIGH_POWER_AT_3V6),
    Job("x_slow_hot", ("compress",), HIGH_POWER_AT_3V6),
    Job("x_fast_hot", ("backoff", "sparam", "startup")),
    Job("x_ss_bcs_hot", ("backoff", "sparam")),
    Job("x_slow_cold", ("startup",)),
    Job("x_ss_bcs_cold", ("sparam", "startup")),
    Job("x_ff_wcs_cold", ("sparam", "startup")),
    Job("x_ff_wcs_hot", ("sparam", "startup")),
)

BENCH_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
ROW_LINE = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+?)(?: on the (?P<view>\w+))?: (?P<detail>.*)$")
ROW_DETAIL = re.compile(
    r"^(?P<value>\S+)(?: (?P<unit>[^()]*?))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)(?:; (?P<extra>.*))?$"
)


def job_label(job):
    return f"{job.crossing}.{'_'.join(job.benches)}"


def run_job(job):
    # Run one crossing in its own folder
    folder = OUT / job_label(job)
    command = ["signoff", "sim", CONFIG, *job.benches, "--corner", job.crossing, "-j", "1", "--out", str(folder)]
    for setting in job.at:
        command += ["--at", setting]
    print(f"start  {job_label(job)}: {' '.join(command)}", flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    outcome = Outcome(job, time.monotonic() - start, result.returncode)
    (ROOT / OUT / f"{job_label(job)}.log").write_text(result.stdout + result.stderr)
    parse(outcome, result.stdout + result.stderr)
    print(f"done   {job_label(job)} in {outcome.seconds:.0f} s, exit {outcome.code}, "
          f"{len(outcome.rows)} rows, {len(outcome.errors)} errors", flush=True)
    return outcome


def parse(outcome, text):
    # Split signoff's printout into bench lines and row verdicts
    for line in text.splitlines():
        line = line.strip()
        row = ROW_LINE.match(line)
        if row:
            outcome.rows.append(row.groupdict())
            continue
        if line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
            outcome.errors.append(line)
            continue
        bench = BENCH_LINE.match(line)
        if bench and bench["bench"] in outcome.job.benches:
            key = (bench["bench"], bench["where"])
            pairs = [FIGURE.match(item) for item in bench["rest"].split(", ")]
            if pairs and all(pairs):
                outcome.figures[key] = {pair["name"]: pair["value"] for pair in pairs}
            else:
                outcome.bench_lines[key] = bench["rest"]
    # A missed row also ends signoff sim with exit 1, and is no crash
    missed = any(row["status"].startswith("missed") for row in outcome.rows)
    if outcome.code != 0 and not outcome.errors and not missed:
        outcome.errors.append(f"signoff sim ended with exit {outcome.code}")


def row_result(row, spec, job):
    # Put signoff's own verdict into the table's words
    status = row["status"]
    if job.at and "at" in spec:
        forced = dict(item.split("=", 1) for item in job.at)
        for key, values in spec["at"].items():
            allowed = values if isinstance(values, list) else [values]
            if key in forced and float(forced[key]) not in [float(value) for value in allowed]:
                return None
    if spec.get("stretch"):
        status += ", stretch row"
    elif "corners" in spec:
        status += f", row held at {', '.join(spec['corners'])} only"
    return status


def failures(outcome, bench):
    said = [text for (name, _), text in outcome.bench_lines.items() if name == bench]
    return said + outcome.errors


def table_lines(outcomes, limits, corners):
    specs = {spec["name"]: spec for spec in limits.get("spec", [])}
    lines = []
    for outcome in outcomes:
        job = outcome.job
        settings = corner_settings(corners[job.crossing])
        seen = set()

        # Rows that signoff judged
        for row in outcome.rows:
            spec = specs.get(row["name"], {})
            bench = spec.get("figure", "?.?").split(".")[0]
            figure = spec.get("figure", row["name"]).split(".", 1)[-1]
            seen.add(bench)
            result = row_result(row, spec, job)
            if result is None:
                lines.append((job.crossing, settings, bench, row["name"], figure, "not run", limit_text(spec),
                               f"left out by --at {' '.join(job.at)}"))
                continue
            detail = ROW_DETAIL.match(row["detail"])
            if detail:
                value = f"{detail['value']} {detail['unit'] or ''}".strip()
                where = detail["where"].replace(job.crossing, "").strip()
                if where:
                    figure += f" ({where})"
                lines.append((job.crossing, settings, bench, row["name"], figure, value, detail["limit"], result))
            elif failures(outcome, bench):
                lines.append((job.crossing, settings, bench, row["name"], figure, "none", limit_text(spec),
                              f"{result}, run crashed"))
            else:
                lines.append((job.crossing, settings, bench, row["name"], figure, "none", limit_text(spec),
                              f"{result}: {row['detail']}"))

        # Benches that gave no row
        for bench in job.benches:
            if bench not in seen:
                lines.append((job.crossing, settings, bench, "none", "none", "none", "none",
                              "no row printed, run crashed"))
    return lines


def crash_lines(outcomes, limits):
    # Quote signoff and the first ngspice errors of every failed run
    benches = {spec["name"]: spec["figure"].split(".")[0] for spec in limits.get("spec", [])}
    lines = []
    for outcome in outcomes:
        judged = {benches.get(row["name"]) for row in outcome.rows}
        for bench in outcome.job.benches:
            said = failures(outcome, bench)
            if not said and bench in judged:
                continue
            if not said:
                said = ["no row and no figure printed"]
            errors = []
            for log in sorted((ROOT / OUT / job_label(outcome.job) / "spec" / bench).glob("*/run.log")):
                for line in log.read_text(errors="replace").splitlines():
                    line = line.strip()
                    if line.startswith("Error") and line not in errors:
                        errors.append(line)
            quoted = "; ".join(errors[:3]) if errors else "no ngspice error in the run log"
            lines.append((outcome.job.crossing, bench, "; ".join(said), quoted))
    return lines


def swing_lines(outcomes):
    # Find the drain swing among the compress figures
    found = []
    for outcome in outcomes:
        if "compress" not in outcome.job.benches:
            continue
        printed = {key: value for key, value in outcome.figures.items() if key[0] == "compress"}
        names = [(where, name, value) for (_, where), figures in printed.items()
                 for name, value in figures.items() if SWING.search(name)]
        found.append((outcome.job.crossing, printed, names))
    return found


def limit_text(spec):
    bounds = []
    if "min" in spec:
        bounds.append(f"at least {spec['min']:g}")
    if "max" in spec:
        bounds.append(f"at most {spec['max']:g}")
    return " and ".join(bounds) or "none"


def corner_settings(corner):
    vddl = corner.get("params", {}).get("vddl")
    passives = {corner.get(key) for key in ("res", "cap", "hbt")}
    passive_text = passives.pop() if len(passives) == 1 else "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    return f"{corner['process']}, {corner['temp']:g} C, {passive_text}, {corner['vdd']:.1f} V / {vddl:.2f} V"


def rst_table(header, rows):
    columns = list(zip(header, *rows))
    widths = [max(len(str(cell)) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        out.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    out.append(rule)
    return out


def git_revision():
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")


def write_document(outcomes, limits, corners, started, wall, workers, revision):
    text = [
        ".. Written by scripts/crossings.py (make crossings). Edit the script, not this file.",
        "",
        "Crossing runs",
        "=============",
        "",
        f"This page was written by scripts/crossings.py from the run started {started} UTC at commit "
        f"{revision}. The run took {wall / 60:.1f} minutes on {workers} worker{'s' if workers > 1 else ''}, "
        "one ngspice thread each.",
        "",
        "The sign-off corners pair slow transistors with low supplies and fast transistors with high "
        "supplies, and move the passives with the transistors. Before the corners count as closed, the "
        "shortest testbenches that exercise each block at risk are run once more at the crossings that "
        "the specification's ranges allow (vddh 3.0 to 3.6 V, vddl 1.08 to 1.32 V, -40 to 85 C). Every "
        "figure here comes from the extracted core with the other blocks as schematics, with the kit's "
        "transistor, resistor, capacitor and HBT corners. CI does not run these crossings. You run them with ``make crossings``, which uses "
        "crossings/tulip_crossings.toml, the sign-off configuration with the crossing corners added.",
        "",
        "Crossings",
        "---------",
        "",
    ]
    benches = {}
    for job in JOBS:
        benches.setdefault(job.crossing, []).extend(job.benches)
    plan = [(crossing.name, corner_settings(corners[crossing.name]), ", ".join(sorted(benches.get(crossing.name, []))))
            for crossing in CROSSINGS]
    text += rst_table(("Crossing", "Process, temperature, passives, vddh / vddl", "Testbenches"), plan)
    text += ["", "The supplies and testbenches of each crossing were chosen as follows:", ""]
    for crossing in CROSSINGS:
        text.append(f"- {crossing.name}: {crossing.why_supplies} {crossing.why_benches}")
    text += [
        "",
        "The mismatch testbench is not run, because it needs samples. The compress testbench is the "
        "longest, so it runs only at x_slow_cold and x_slow_hot, which are the ss_cold and ss_hot "
        "corners with both supplies at their highest. It runs in high-power mode only, because its "
        "low-power sweep feeds only the stretch row op1db_lp.",
        "",
        "Results",
        "-------",
        "",
        "Each line is one row of the specification's limits as signoff judged it at the crossing, "
        "with the worst value over the modes that were run. A row that the specification holds at "
        "the typical corner alone is listed for comparison and gates nothing at a crossing.",
        "",
    ]
    lines = table_lines(outcomes, limits, corners)
    text += rst_table(("Crossing", "Settings", "Bench", "Row", "Figure", "Value", "Limit", "Result"), lines)
    missed = [line for line in lines if not line[7].startswith("met") and line[5] != "not run"]
    text += [""]
    if missed:
        text.append(f"{len(missed)} of {len(lines)} lines are missed or have no value.")
    else:
        text.append(f"All {len(lines)} lines are met.")

    # Crashed runs
    crashes = crash_lines(outcomes, limits)
    if crashes:
        text += ["", "Crashed runs", "------------", "",
                 "These runs printed no figure. The first ngspice errors are quoted from the run log.", ""]
        text += rst_table(("Crossing", "Bench", "signoff", "ngspice"), crashes)

    # Drain swing
    text += ["", "Drain swing at 6 dB past compression", "------------------------------------", ""]
    swing_rows = []
    missing = []
    for crossing, printed, names in swing_lines(outcomes):
        if names:
            swing_rows += [(crossing, where, name, value) for where, name, value in names]
        elif printed:
            shown = ", ".join(sorted(next(iter(printed.values()))))
            missing.append(f"At {crossing} the compress testbench printed no figure with 'swing' in its "
                           f"name. It printed {shown}.")
        else:
            missing.append(f"At {crossing} the compress testbench printed no figure at all.")
    if swing_rows:
        text += rst_table(("Crossing", "Run", "Figure", "Value"), swing_rows)
        text.append("")
    if missing:
        text.append(" ".join(missing) + " The drain swing at 6 dB past compression is therefore not "
                    "recorded there.")
    (ROOT / DOCUMENT).parent.mkdir(exist_ok=True)
    (ROOT / DOCUMENT).write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    workers = max(1, min(arguments.jobs, MOST_WORKERS))

    # Read the corners and limits
    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / CONFIG).read_text()).get("corner", [])}
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    for crossing in CROSSINGS:
        if crossing.name not in corners:
            sys.exit(f"{CONFIG} has no corner {crossing.name}")

    # Run every job, at most one per worker
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    revision = git_revision()
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")
    print(f"crossings: {len(JOBS)} jobs on {workers} workers, commit {revision}", flush=True)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(run_job, JOBS))
    wall = time.monotonic() - start

    # Keep the table in crossing order
    order = {crossing.name: index for index, crossing in enumerate(CROSSINGS)}
    outcomes.sort(key=lambda outcome: (order[outcome.job.crossing], JOBS.index(outcome.job)))
    write_document(outcomes, limits, corners, started, wall, workers, revision)
    print(f"crossings: wrote {DOCUMENT} after {wall / 60:.1f} min", flush=True)


if __name__ == "__main__":
    main()
