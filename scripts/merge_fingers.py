#!/usr/bin/env python3
# Merge identical MOS fingers of an extracted netlist
#
# Magic extracts every finger of a multi-finger device as a device of its own,
# which makes the extracted core ten times slower to simulate than its
# schematic. Fingers that are identical in model, nets and every instance
# parameter are written back as one single-finger device with m copies. The
# kit's MOS wrappers scale fringe capacitance, gate resistance and body
# resistance with ng, so a merge into ng would change the device; m only
# multiplies the finger. A finger whose drain and source are swapped is
# turned round, junction areas included. Every other line, capacitors
# included, is copied unchanged.

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def si_value(text):
    # Read a SPICE number with an optional scale suffix
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise MergeError(f"unknown scale suffix in {text!r}")
    return float(match.group(1)) * scale[suffix]


def parse_mos(fields, line_number):
    # Split an instance line into nets, model and parameters
    if len(fields) < 6:
        raise MergeError(f"line {line_number}: MOS instance with too few fields")
    name, drain, gate, source, bulk, model = fields[:6]
    if model not in MOS_MODELS:
        raise MergeError(f"line {line_number}: {name} names its model out of place")
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"line {line_number}: parameter without a value: {item!r}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"line {line_number}: {name} has no {key}")
    if "ng" in params or "m" in params:
        raise MergeError(f"line {line_number}: {name} is already a multi-finger device")
    for key in JUNCTION + ("w", "l"):
        if key in params:
            si_value(params[key])
    return name, drain, gate, source, bulk, model, params


def finger_key(drain, gate, source, bulk, model, params):
    # Describe a finger the same way whichever diffusion is called its drain
    others = tuple(sorted((key, value) for key, value in params.items() if key not in JUNCTION))
    side_d = (drain, params.get("ad", "0"), params.get("pd", "0"))
    side_s = (source, params.get("as", "0"), params.get("ps", "0"))
    return (model, gate, bulk, frozenset((side_d, side_s)), others)


def merge(lines):
    # Count identical fingers, keep the first finger's place and orientation
    output = []
    groups = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields and fields[0][0] in "Xx" and any(field in MOS_MODELS for field in fields[1:]):
            name, drain, gate, source, bulk, model, params = parse_mos(fields, number)
            key = finger_key(drain, gate, source, bulk, model, params)
            if key not in groups:
                groups[key] = {"fields": fields[:6], "params": params, "count": 0}
                output.append(key)
            groups[key]["count"] += 1
        else:
            output.append(line.rstrip("\n"))

    text = []
    for item in output:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        line = " ".join(group["fields"]) + " " + " ".join(
            f"{key}={value}" for key, value in group["params"].items())
        if group["count"] > 1:
            line += f" m={group['count']}"
        text.append(line)
    return text


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise SystemExit(f"merge_fingers.py: {error}")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"merge_fingers.py: {argv[1]} holds no subcircuit")
    try:
        merged = merge(lines)
    except MergeError as error:
        raise SystemExit(f"merge_fingers.py: {error}")
    before = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    after = sum(1 for line in merged if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    with open(argv[2], "w") as handle:
        handle.write("* Written by scripts/merge_fingers.py from " + argv[1] + "\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers.py: {before} MOS fingers into {after} devices, {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
