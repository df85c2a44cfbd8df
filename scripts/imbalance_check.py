#!/usr/bin/env python3
# Imbalance reading against the cascodes' channel currents

import argparse
import re
import subprocess
import sys
from pathlib import Path

import tulip_measure as tm

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "imbalance"
REPORT = ROOT / "doc" / "imbalance_check.rst"

# Extra fingers planted in one half, as a fraction of that half's fingers
OFFSET = 0.02

# Largest disagreement between the two readings of a planted offset
AGREEMENT_DB = 0.01

FREQS = (868e6, 915e6)
CASES = (("nominal", None), ("plus_p", "p"), ("plus_n", "n"))
DRAINS = {"p": "dp", "n": "dn"}
GATES = {"p": ("ga_p", "gb_p"), "n": ("ga_n", "gb_n")}
CELLS = ["tulip_coil", "tulip_cpair", "tulip_imatch", "tulip_predrv", "tulip_limit", "tulip_bias", "tulip_cbias", "tulip_core", "tulip_omatch", "tulip_ctrl"]

DEVICE = re.compile(r"(?im)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_[lh]v_nmos)\s+(.*)$")


class CheckError(Exception):
    pass


def half_devices(text, half):
    # Return the core's output devices of one half as {name: (model, line)}, LV by gate and HV by drain
    found = {}
    for match in DEVICE.finditer(text):
        name, drain, gate = match[1], match[2].lower(), match[3].lower()
        model = match[6].lower()
        if (model == "sg13_lv_nmos" and gate in GATES[half]) or (model == "sg13_hv_nmos" and drain == DRAINS[half]):
            found[name] = (model, match[0])
    if not found:
        raise CheckError(f"no output device of half {half} in the core")
    return found


def parameter(line, key):
    match = re.search(rf"(?i)\b{key}=([0-9.]+)(u?)\b", line)
    if not match:
        raise CheckError(f"no {key}= in '{line}'")
    return float(match[1])


def plant_offset(text, half):
    # Add fingers round-robin to each model's devices in the half, widest first, keeping the finger width
    devices = half_devices(text, half)
    planted = {}
    for model in ("sg13_lv_nmos", "sg13_hv_nmos"):
        names = [name for name, (kind, _) in devices.items() if kind == model]
        fingers = {name: round(parameter(devices[name][1], "ng")) for name in names}
        names.sort(key=lambda name: -fingers[name])
        widths = {name: parameter(devices[name][1], "w") / fingers[name] for name in names}
        total = sum(fingers.values())
        extra = round(OFFSET * total)
        if extra < 1:
            raise CheckError(f"{total} {model} fingers in half {half} are too few for a {OFFSET:.0%} offset")
        for index in range(extra):
            fingers[names[index % len(names)]] += 1
        for name in names:
            line = devices[name][1]
            changed = re.sub(r"(?i)\bng=\d+", f"ng={fingers[name]}", line)
            changed = re.sub(r"(?i)\bw=[0-9.]+u", f"w={widths[name] * fingers[name]:.4g}u", changed)
            text = text.replace(line, changed)
        planted[model] = (total, extra)
    return text, planted


def channel_vectors(text, half):
    names = [name.lower() for name, (model, _) in half_devices(text, half).items() if model == "sg13_hv_nmos"]
    return [f"@n.xdut.xcore.{name}.nsg13_hv_nmos[ids]" for name in names]


def check_deck(text):
    # Derive the check's deck from the mismatch bench, adding the channel currents to what it writes
    # Its statistical model lines go, because the check runs on nominal models.
    deck = (ROOT / "benches" / "mismatch.sp").read_text()
    channels = {half: channel_vectors(text, half) for half in DRAINS}
    every = channels["p"] + channels["n"]
    deck, models = re.subn(r"(?m)^\.lib \S+ \w+_mismatch\n", "", deck)
    deck, count = re.subn(r"(?m)^\.include (fixture\.sp)$", rf".include {ROOT}/benches/\1", deck)
    deck, more = re.subn(r"(?m)^(\s*)\.include (drive_search\.inc)$", rf"\1.include {ROOT}/benches/\2", deck)
    deck, saves = re.subn(r"(?m)^\.option ", ".save " + " ".join(every) + "\n.option ", deck)
    deck, listed = re.subn(r"(?m)^\.control$", ".control\nset channels = ( " + " ".join(every) + " )", deck)
    deck, written = re.subn(r"\$currents$", "$currents $channels", deck, flags=re.M)
    if (count, more, saves, listed) != (1, 1, 1, 1) or written < 3 or models < 1:
        raise CheckError("benches/mismatch.sp no longer has the lines that the check extends")
    return deck, channels


def config(core):
    lines = [
        'include = "signoff/tulip.limits.toml"',
        "",
        "[library]",
        "cells = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]",
        'schematic = "circuits/{cell}.sp"',
        "",
        "[[cell]]",
        'name = "tulip_cpair"',
        'schematic = "circuits/tulip_coil.sp"',
        "",
        "[[cell]]",
        'name = "tulip_ctrl"',
        'schematic = "build/tulip_ctrl.spice"',
        "",
        "[[cell]]",
        'name = "tulip_core"',
        f'schematic = "{core.relative_to(ROOT)}"',
        "",
        "[spice]",
        'options = "num_threads=1"',
        "",
        "[[bench]]",
        'name = "imbalance"',
        f'deck = "{(core.parent / "check.sp").relative_to(ROOT)}"',
        "minutes = 30",
        "",
    ]
    return "\n".join(lines)


def read_case(folder, channels):
    # Return {freq: (element reading, channel reading, pout, settling)} from one run
    readings = tm.drain_readings(folder / "run.sp")
    vectors = tuple(vector for reading in readings.values() for vector, _ in reading)
    result = {}
    for index, freq in enumerate(FREQS, 1):
        wave = tm.read_data(folder / f"mismatch_f{index}.txt", ("out",) + vectors + tuple(channels["p"] + channels["n"]))
        start, stop = wave.stop - 16 / freq, wave.stop
        for half in DRAINS:
            wave.columns[f"port_{half}"] = tm.port_current(wave, readings[half])
            wave.columns[f"channel_{half}"] = sum(wave[vector] for vector in channels[half])
        amplitude = {name: abs(tm.phasor(wave, name, freq, start, stop)) for name in ("out", "port_p", "port_n", "channel_p", "channel_n")}
        settle = max(tm.settle_change(wave, name, freq, start, 8, 2) for name in ("out", "port_p", "port_n"))
        result[freq] = (
            tm.ratio_db(amplitude["port_p"], amplitude["port_n"]),
            tm.ratio_db(amplitude["channel_p"], amplitude["channel_n"]),
            tm.power_dbm(amplitude["out"], 50.0),
            settle,
        )
    return result


def run_case(case, half, corner):
    folder = WORK / corner / case
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "circuits" / "tulip_core.sp").read_text()
    planted = {}
    if half:
        text, planted = plant_offset(text, half)
    core = folder / "tulip_core.sp"
    core.write_text(text)
    deck, channels = check_deck(text)
    (folder / "check.sp").write_text(deck)
    settings = folder / "check.toml"
    settings.write_text(config(core))

    # Simulate on one core, with nominal models
    out = folder / "out"
    print(f"# {case}: simulating at {corner}", flush=True)
    done = subprocess.run(
        ["signoff", "sim", str(settings.relative_to(ROOT)), "imbalance", "--corner", corner, "-j", "1", "--out", str(out)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    runs = sorted(path.parent for path in out.glob("spec/imbalance/*/mismatch_f2.txt"))
    if len(runs) != 1:
        last = (done.stdout + done.stderr).strip().splitlines()
        raise CheckError(f"the simulation left no result ({last[0] if last else 'no output'})")
    return planted, read_case(runs[0], channels)


def describe(planted):
    if not planted:
        return "none"
    return ", ".join(f"{model} +{extra} of {total}" for model, (total, extra) in planted.items())


def verdicts(results):
    # Compare each planted offset's change from nominal in both readings
    lines = []
    failures = 0
    nominal = results.get("nominal")
    for case, half in CASES[1:]:
        if nominal is None or case not in results:
            lines.append((case, "not judged, a run is missing"))
            failures += 1
            continue
        for freq in FREQS:
            element = results[case][1][freq][0] - nominal[1][freq][0]
            channel = results[case][1][freq][1] - nominal[1][freq][1]
            sign = 1 if half == "p" else -1
            agree = abs(element - channel) <= AGREEMENT_DB
            right_way = element * sign > 0 and channel * sign > 0
            ok = agree and right_way
            failures += not ok
            lines.append(
                (f"{case}, {freq / 1e6:.0f} MHz", f"{'passed' if ok else 'failed'}: element sum moved {element:+.4f} dB, "
                 f"channel currents {channel:+.4f} dB")
            )
    return lines, failures


def simple_table(header, rows):
    # Return the lines of a reStructuredText simple table
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def write_report(checked):
    # checked holds (corner, results, errors, verdict lines, failures) for each corner
    text = [
        "Imbalance reading check",
        "=======================",
        "",
        "The mismatch bench reads each half's output current as the sum of the currents of every",
        "output-network element on its drain. That sum is the core's port current, and its elements",
        "keep their names when the core is extracted. This check compares it with the sum of the",
        "cascodes' channel currents, which only the schematic names.",
        "",
        f"The check copies the core into build/imbalance, plants {OFFSET:.0%} more fingers in the output",
        "devices of one half, then of the other, and runs the mismatch bench on each copy with",
        "nominal models. A planted offset passes when both readings move the same way from the",
        f"nominal copy, by amounts within {AGREEMENT_DB} dB of each other. You run it with",
        "``make imbalance-check``, outside CI, and it rewrites this page, failures included.",
        "",
        "Imbalance is half p over half n. Settling is the largest amplitude change between the two",
        "blocks of 8 cycles before the window, and a reading whose settling is large is not a",
        "reading of the halves alone.",
        "",
    ]
    total = 0
    failed = 0
    for corner, results, errors, lines, failures in checked:
        rows = []
        for case, _ in CASES:
            if case not in results:
                continue
            planted, values = results[case]
            for freq in FREQS:
                element, channel, pout, settle = values[freq]
                rows.append((case, describe(planted), f"{freq / 1e6:.0f}", f"{element:+.4f}", f"{channel:+.4f}",
                             f"{pout:.3f}", f"{settle:.4f}"))
        header = ("Case", "Planted fingers", "MHz", "Element sum (dB)", "Channels (dB)", "Pout (dBm)", "Settling (dB)")
        title = f"Results at {corner}"
        text += [title, "-" * len(title), ""]
        text += simple_table(header, rows) + [""]
        text += [f"- {case}: {verdict}" for case, verdict in lines]
        text += [f"- {case}: failed to run: {error}" for case, error in errors.items()]
        text += [""]
        total += len(lines) + len(errors)
        failed += failures + len(errors)
    text += [f"{failed} of {total} items failed.", ""]
    REPORT.write_text("\n".join(text))


def check_corner(corner):
    results = {}
    errors = {}
    for case, half in CASES:
        try:
            results[case] = run_case(case, half, corner)
        except (CheckError, tm.MeasureError) as error:
            errors[case] = str(error)
            print(f"# {corner} {case}: {error}", flush=True)
            continue
        for freq, (element, channel, pout, settle) in results[case][1].items():
            print(
                f"# {corner} {case} {freq / 1e6:.0f} MHz: element sum {element:+.4f} dB, channel {channel:+.4f} dB, "
                f"Pout {pout:.3f} dBm, settling {settle:.4f} dB",
                flush=True,
            )
    lines, failures = verdicts(results)
    for case, verdict in lines:
        print(f"# {corner} {case}: {verdict}")
    return corner, results, errors, lines, failures


def main():
    parser = argparse.ArgumentParser(description="imbalance reading against the channel currents")
    parser.add_argument("--corners", default="tt", help="corners, with commas between them")
    corners = parser.parse_args().corners.split(",")
    checked = [check_corner(corner) for corner in corners]
    write_report(checked)
    print(f"# wrote {REPORT.relative_to(ROOT)}")
    return 1 if any(failures or errors for _, _, errors, _, failures in checked) else 0


if __name__ == "__main__":
    sys.exit(main())
