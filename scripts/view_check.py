#!/usr/bin/env python3
# Simulated core view against the per-finger extraction

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.blocks import GAIN_FREQS_HZ, BlockError  # noqa: E402

PER_FINGER = ROOT / "build" / "extracted" / "tulip_core.spice"
CORE = "tulip_core"
CORE_BLOCK = re.compile(rf"^\.subckt\s+{CORE}\b.*?^\.ends\b[^\n]*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)
VIEWS = ("merged", "per_finger")


class ViewError(Exception):
    pass


def note(text):
    print(f"# {text}", flush=True)


# Netlists

def core_block(text, source):
    # Return the match of the one tulip_core subcircuit in a netlist
    found = list(CORE_BLOCK.finditer(text))
    if len(found) != 1:
        raise ViewError(f"{source} holds {len(found)} {CORE} subcircuits, not one")
    return found[0]


def ports(block):
    return blocks.join_lines(block.group(0))[0].lower().split()


def swap_core(netlist, extraction):
    # Return the netlist with its tulip_core replaced by the extraction's
    given = core_block(netlist, "the netlist")
    extracted = core_block(extraction, "the per-finger extraction")
    if ports(given) != ports(extracted):
        raise ViewError(f"the per-finger extraction's {CORE} ports differ from the netlist's")
    return netlist[: given.start()] + extracted.group(0) + netlist[given.end() :]


def write_netlists(folder, netlist_path, per_finger_path=PER_FINGER):
    # Return the netlist of each view, the per-finger one written into the run folder
    netlist = Path(netlist_path).read_text()

    # Judge the netlist before the extraction is read, so its fault is the one reported
    core_block(netlist, "the netlist")
    per_finger = Path(folder) / "cells_per_finger.spice"
    per_finger.write_text(swap_core(netlist, Path(per_finger_path).read_text()))
    return {"merged": Path(netlist_path), "per_finger": per_finger}


# Results

def read_gains(path):
    # Return {frequency: S21 in dB} at 868 and 915 MHz of a band run
    freq, s = blocks.read_sparams(path)
    gains = {}
    for wanted in GAIN_FREQS_HZ:
        k = int(np.argmin(np.abs(freq - wanted)))
        if abs(freq[k] - wanted) > 1:
            raise BlockError(f"{Path(path).name} holds no point at {wanted / 1e6:g} MHz")
        magnitude = abs(s[k, 1, 0])
        if not magnitude > 0:
            raise BlockError(f"{Path(path).name}: S21 is zero at {wanted / 1e6:g} MHz")
        gains[wanted] = 20 * math.log10(magnitude)
    return gains


def gain_delta(merged, per_finger):
    # Return the merged less the per-finger gain, whichever frequency's is larger in magnitude
    if set(merged) != set(GAIN_FREQS_HZ) or set(per_finger) != set(GAIN_FREQS_HZ):
        raise ViewError("a view lacks the gain at 868 or 915 MHz")
    deltas = [merged[freq] - per_finger[freq] for freq in GAIN_FREQS_HZ]
    return max(deltas, key=abs)


def figures(gains):
    values = [("gain_delta_db", gain_delta(gains["merged"], gains["per_finger"]))]
    for view in VIEWS:
        for freq in GAIN_FREQS_HZ:
            values.append((f"{view}_gain_{freq / 1e6:.0f}_db", gains[view][freq]))
    for name, value in values:
        if not math.isfinite(value):
            raise ViewError(f"{name} is not finite")
    return values


# Runs

def run_view(folder, view, header, netlist):
    # Simulate one view in a folder of its own and return its gains and run time
    folder = Path(folder) / view
    folder.mkdir(exist_ok=True)
    blocks.prepare(folder)
    deck = blocks.Writer(header, netlist).whole()
    if not re.search(r"^\.param\b.*\bmode=1\b", deck.text, re.MULTILINE):
        raise BlockError("the fixture no longer starts in high-power mode (mode=1)")
    note(f"running the {view} view")
    started = time.monotonic()
    blocks.run_deck(folder, deck)
    seconds = time.monotonic() - started
    return read_gains(folder / deck.outputs[0]), seconds


def simulate(folder, header, netlists):
    # Run both views side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {view: pool.submit(run_view, folder, view, header, netlists[view]) for view in VIEWS}
    gains = {}
    errors = []
    for view, future in futures.items():
        try:
            gains[view], seconds = future.result()
            note(f"{view}: {seconds:.0f} s, " + ", ".join(f"{gain:.4f} dB at {freq / 1e6:.0f} MHz" for freq, gain in gains[view].items()))
        except BlockError as error:
            errors.append(f"{view}: {error}")
    if errors:
        raise ViewError("; ".join(errors))
    return gains


def main():
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"view_check.py: {error.args[0]} is not set", file=sys.stderr)
        return 1
    note(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, high-power mode, runs in {folder}")
    try:
        netlists = write_netlists(folder, netlist)
        values = figures(simulate(folder, header, netlists))
    except (ViewError, BlockError, OSError) as error:
        print(f"view_check.py: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"view_check.py: {type(error).__name__}: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
