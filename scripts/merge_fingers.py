#!/usr/bin/env python3
# Merge parallel MOS fingers of an extracted netlist
#
# Magic extracts every finger of a multi-finger device as a device of its own,
# which makes the extracted core ten times slower to simulate than its
# schematic. Fingers of one kind and size on the same gate, bulk and pair of
# diffusion nets are written back as one device with ng fingers. Junction
# areas and perimeters are summed net by net, so a finger whose drain and
# source are swapped adds its areas to the right side. Every other line,
# capacitors included, is copied unchanged.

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
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    # Group fingers, keep the first finger's place and orientation
    output = []
    groups = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, params = parse_mos(fields, number)
            key = (model, gate, bulk, frozenset((drain, source)), params["w"], params["l"])
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                               "area": {}, "perimeter": {}, "extra": params}
                output.append(key)
            group = groups[key]
            group["count"] += 1
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + si_value(params.get(area, "0"))
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + si_value(params.get(perimeter, "0"))
        else:
            output.append(line.rstrip("\n"))

    text = []
    for item in output:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        model, gate, bulk, _, width, length = item[:6]
        drain, source, count = group["drain"], group["source"], group["count"]
        total_width = si_value(width) * count
        others = " ".join(f"{key}={value}" for key, value in group["extra"].items()
                          if key not in JUNCTION + ("w", "l"))
        line = (f"{group['name']} {drain} {gate} {source} {bulk} {model}"
                f" ad={group['area'][drain]:.6g} pd={group['perimeter'][drain]:.6g}"
                f" as={group['area'][source]:.6g} ps={group['perimeter'][source]:.6g}"
                f" w={total_width:.6g} l={length}")
        if count > 1:
            line += f" ng={count}"
        if others:
            line += " " + others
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
