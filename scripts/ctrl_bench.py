#!/usr/bin/env python3
# Control logic testbench and reset test

import re
import shutil
import subprocess
import sys
from pathlib import Path

import tulip_measure as tm

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "tulip_ctrl.sv"
TESTBENCH = ROOT / "tb" / "tulip_ctrl_tb.sv"
LOG = "ctrl_bench.log"
DONE = "tulip_ctrl_tb: done"
COUNT = re.compile(r"(checks|failures) = (\S+)")

# Failure lines shown in the run's own output
SHOWN_FAILURES = 8


def read_log(path):
    # Return (checks, failure lines) of a finished simulation log
    counts = {}
    failed = []
    done = False
    for number, text in tm.read_lines(path):
        text = text.strip()
        match = COUNT.fullmatch(text)
        if match:
            name, value = match.groups()
            if name in counts:
                raise tm.MeasureError(f"{path} line {number}: {name} is given twice")
            if not value.isdigit():
                raise tm.MeasureError(f"{path} line {number}: '{value}' is not a count")
            counts[name] = int(value)
        elif text.startswith("FAIL "):
            failed.append(text)
        elif text == DONE:
            done = True

    if not done:
        raise tm.MeasureError(f"{path} lacks '{DONE}', so the simulation did not finish")
    for name in ("checks", "failures"):
        if name not in counts:
            raise tm.MeasureError(f"{path} lacks its {name} count")
    if counts["checks"] == 0:
        raise tm.MeasureError(f"{path} made no checks")
    if counts["failures"] != len(failed) or counts["failures"] > counts["checks"]:
        raise tm.MeasureError(
            f"{path} counts {counts['failures']} failures of {counts['checks']} checks but lists {len(failed)}"
        )
    return counts["checks"], failed


def simulate(folder, rtl):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise tm.MeasureError(f"{tool} is not installed")
    if not rtl.is_file():
        raise tm.MeasureError(f"{rtl} is missing")

    # Compile, without the timescale warning because the RTL carries none
    tm.note(f"compiling {rtl.name} with {TESTBENCH.name}")
    image = folder / "tulip_ctrl_tb.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(rtl), str(TESTBENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise tm.MeasureError(f"iverilog failed, see {folder / 'iverilog.log'}")

    # Simulate
    tm.note("simulating")
    log = folder / LOG
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise tm.MeasureError(f"vvp exited with {result.returncode}, see {log}")
    return log


def measure(folder):
    rtl = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else RTL
    checks, failed = read_log(simulate(folder, rtl))
    for line in failed[:SHOWN_FAILURES]:
        tm.note(line)
    tm.note(f"{len(failed)} of {checks} checks failed")
    return [("failures", len(failed))]


if __name__ == "__main__":
    sys.exit(tm.run(measure))
