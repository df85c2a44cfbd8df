#!/usr/bin/env python3
# tulip-drive held sweep record

import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import tulip_measure as tm

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "records/tulip_held.toml"
OUT = Path("build/held_sweep")
DOCUMENT = Path("doc/held_sweep.rst")
VIEW = "extracted core with the other blocks as schematics"

CORNERS = ("ff_hot", "ss_cold")
SUPPLIES = ("vdd=3.0,3.6", "vddl=1.08")

# Main sweep alone, at 915 MHz in HP mode
MAIN_ONLY = ("stressjob=0", "mode=1", "freq=915e6")

# Held steps: 150 cycles read over the last 100, fewer drive steps
# The table runs from -38 to +1 dBm in 24 steps, which holds 25 dB below and 6 dB past the
# 1 dB point at both corners and supply ends with a margin of 1.5 dB or more. The count is
# set rather than ptop, because signoff takes no setting that only a .param line uses.
HELD = ("cycles=150", "window=50", "pstart=-38", "coarse=5", "ncoarse=4", "steps=24")

# Two runs side by side on three cores, the held one on two
RUNS = (
    ("held", "compress_held", HELD, 2),
    ("swept", "compress", (), 1),
)

# The step settings that the deck writes to each job's compress_setup.txt
SETUP_KEYS = ("step_cycles", "measure_cycles", "window_cycles", "pin_start_dbm", "coarse_steps",
              "coarse_step_db", "pin_step_db", "steps")

FIGURES = (
    ("op1db_dbm", "1 dB point (dBm)", "{:.2f}"),
    ("gain_drop_db", "Gain drop at 10 dBm (dB)", "{:.2f}"),
    ("pout_6db_dbm", "Output 6 dB past (dBm)", "{:.2f}"),
    ("drain_swing_6db_v", "Drain swing 6 dB past (V)", "{:.3f}"),
    ("settle_db", "settle_db (dB)", "{:.4f}"),
)

BENCH_LINE = re.compile(r"^(?P<bench>compress\w*) (?P<corner>\w+)(?P<where>[^:]*): (?P<rest>.*)$")
PAIR = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
SUPPLY = re.compile(r"\bvdd=(?P<vdd>[\d.]+)")


def command(bench, settings, cores, folder):
    line = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "-j", str(cores), "--out", str(folder)]
    for setting in SUPPLIES + MAIN_ONLY + settings:
        line += ["--at", setting]
    return line


def run(label, bench, settings, cores):
    # Run one sweep at every point and keep its printout
    folder = OUT / label
    line = command(bench, settings, cores, folder)
    print(f"start  {label}: {' '.join(line)}", flush=True)
    start = time.monotonic()
    result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / OUT / f"{label}.log").write_text(result.stdout + result.stderr)
    print(f"done   {label} in {seconds / 60:.1f} minutes, exit {result.returncode}", flush=True)
    return label, bench, result.stdout + result.stderr, seconds


def parse(bench, text):
    # Return {(corner, vddh): figures or the failure}
    found = {}
    for line in text.splitlines():
        match = BENCH_LINE.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        supply = SUPPLY.search(match["where"])
        key = (match["corner"], supply["vdd"] if supply else "?")
        pairs = [PAIR.match(item) for item in match["rest"].split(", ")]
        if all(pairs):
            found[key] = {pair["name"]: float(pair["value"]) for pair in pairs}
        else:
            found[key] = match["rest"]
    return found


def sweep_setup(label, bench):
    # Step settings of one run, from the first job folder that holds them
    # The jobs of a run differ only in corner and supply, so any one serves.
    for path in sorted((ROOT / OUT / label / "spec" / bench).glob("*/compress_setup.txt")):
        try:
            return tm.read_setup(path, SETUP_KEYS)
        except tm.MeasureError as error:
            raise ValueError(f"no number for every step setting: {error}") from None
    raise ValueError(f"no compress_setup.txt under {OUT / label / 'spec' / bench}")


def read_span(setup):
    # Step length and the first cycle that the figures read
    cycles = int(setup["step_cycles"])
    return cycles, cycles - int(setup["measure_cycles"]) + 1


def steps_text(setup):
    # "24-cycle steps, read over cycles 17 to 24"
    cycles, first = read_span(setup)
    return f"{cycles}-cycle steps, read over cycles {first} to {cycles}"


def drive_text(setup):
    # "-42 dBm, 7 steps of 4 dB, then 1 dB steps to +6 dBm", the drive of the deck's hpdrive()
    coarse = int(setup["coarse_steps"])
    top = (setup["pin_start_dbm"] + setup["coarse_step_db"] * coarse
           + setup["pin_step_db"] * (setup["steps"] - 1 - coarse))
    return (f"{setup['pin_start_dbm']:g} dBm, {coarse} steps of {setup['coarse_step_db']:g} dB, "
            f"then {setup['pin_step_db']:g} dB steps to {top:+g} dBm")


def post_failure(label, bench, corner, vdd):
    # Quote the post-processor's own message from the job's folder
    for folder in sorted((ROOT / OUT / label / "spec" / bench).glob(f"{corner}_*vdd_{vdd}*")):
        log = folder / "post.log"
        if log.is_file():
            lines = [line for line in log.read_text(errors="replace").splitlines() if "compress_post.py:" in line]
            if lines:
                return lines[-1].split("compress_post.py:", 1)[1].strip()
    return None


def rows(outcomes):
    table = []
    failures = 0
    for corner in CORNERS:
        for vdd in ("3.0", "3.6"):
            for label, bench, text, _ in outcomes:
                result = parse(bench, text).get((corner, vdd))
                cells = [corner, vdd, "1.08", label]
                if isinstance(result, dict):
                    missing = [name for name, _, _ in FIGURES if name not in result]
                    cells += [form.format(result[name]) if name in result else "none" for name, _, form in FIGURES]
                    cells.append("read" if not missing else f"no {', '.join(missing)}")
                    failures += bool(missing)
                else:
                    reason = post_failure(label, bench, corner, vdd) or result or "no line printed for this job"
                    cells += ["none"] * len(FIGURES) + [f"failed: {reason}"]
                    failures += 1
                table.append(cells)
    return table, failures


def rst_table(header, body):
    columns = list(zip(header, *body))
    widths = [max(len(str(cell)) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    return out + [rule]


def git_revision():
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")


def write_document(outcomes, table, failures, revision):
    minutes = {label: seconds / 60 for label, _, _, seconds in outcomes}
    setups = {label: sweep_setup(label, bench) for label, bench, _, _ in outcomes}
    held, swept = setups["held"], setups["swept"]
    swept_cycles, swept_first = read_span(swept)
    header = ["Corner", "vddh (V)", "vddl (V)", "Sweep"] + [title for _, title, _ in FIGURES] + ["Result"]
    text = [
        ".. Written by scripts/held_sweep.py (make held-sweep). Edit the script, not this file.",
        "",
        "Held sweep",
        "==========",
        "",
        "The compress testbench steps the drive at 915 MHz and reads each step over its last two windows. "
        "Each step prints the change of the output between the two windows, and a figure is read only from "
        "steps that changed by at most 0.05 dB (settle_db is the largest change over those steps). This record "
        f"runs the same deck and post-processor with every drive held {held['step_cycles']:.0f} cycles and read "
        f"over its last {held['measure_cycles']:.0f} (two windows of {held['window_cycles']:.0f}), beside the "
        f"sign-off's sweep of {swept_cycles}-cycle steps read over cycles {swept_first} to {swept_cycles}, so "
        "that you can see whether the sweep reads what a held drive gives.",
        "",
        f"Both runs were made at commit {revision} by ``make held-sweep``, which uses "
        f"``{CONFIG}`` (the sign-off configuration with the held bench added). The held run took "
        f"{minutes['held']:.0f} minutes on two cores and the {swept_cycles}-cycle run "
        f"{minutes['swept']:.0f} minutes on one, "
        f"one ngspice thread a job. Every figure comes from the {VIEW}.",
        "",
        "Runs",
        "----",
        "",
    ]
    text += rst_table(
        ("Sweep", "Steps", "Drive"),
        [(label, steps_text(setup), drive_text(setup)) for label, setup in setups.items()],
    )
    text += [
        "",
        "Both run the main sweep alone in HP mode (stressjob=0) at ff_hot and ss_cold, each with vddh at "
        "3.0 and 3.6 V and vddl at 1.08 V. The post-processor checks that each sweep starts at least 25 dB "
        "below its 1 dB point and ends at least 6 dB past it.",
        "",
        "Results",
        "-------",
        "",
        "A job whose post-processor refused its figures is listed with its reason.",
        "",
    ]
    text += rst_table(header, table)
    text += [""]
    if failures:
        text.append(f"{failures} of {len(table)} jobs gave no figures.")
    else:
        text.append(f"All {len(table)} jobs gave their figures.")
    text += [
        "",
        "Rerun the record with ``make held-sweep``. It keeps each run's printout in "
        f"``{OUT}/held.log`` and ``{OUT}/swept.log`` and each job's folder beside them.",
        "",
    ]
    (ROOT / DOCUMENT).write_text("\n".join(text))


def main():
    revision = git_revision()
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(len(RUNS)) as pool:
        outcomes = list(pool.map(lambda entry: run(*entry), RUNS))

    # Refuse to write a page when a run printed no job at all
    for label, bench, text, _ in outcomes:
        if not parse(bench, text):
            print(f"held_sweep.py: the {label} run printed no {bench} line, see {OUT}/{label}.log", file=sys.stderr)
            return 1
    table, failures = rows(outcomes)
    for cells in table:
        print("  " + "  ".join(cells), flush=True)
    try:
        write_document(outcomes, table, failures, revision)
    except ValueError as error:
        print(f"held_sweep.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {DOCUMENT}, {failures} of {len(table)} jobs without figures", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
