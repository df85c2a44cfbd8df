#!/usr/bin/env python3
# Results table of the README from a sign-off run
#
# Reads the table that `signoff run signoff/tulip.toml` leaves in
# build/signoff/tulip/spec/table.md and writes it with a view column. signoff
# calls every run "the schematic" because some blocks are not drawn, but the
# transistor benches simulate the extracted core, so rows that a transistor
# bench measured are marked as extracted core with the other blocks as
# schematics. The model's, the logic's and the view check's rows get their own
# views, found by each row's text in the limits file or in the configuration,
# which holds the project's own rows. Rows with no figure are marked as not
# measured. Each row with a numeric limit gets its margin, the distance from
# its worst figure to the nearer limit (negative where the row is missed). With --rst it writes the same table as a list-table for
# doc/datasheet.rst.

import re
import sys
import tomllib
from pathlib import Path

import tulip_measure as tm

VIEW = "extracted core, other blocks schematic"
SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"
ROW_FILES = (SIGNOFF / "tulip.limits.toml", SIGNOFF / "tulip.toml")

# Figures with views of their own
VIEWS = {
    "model.gain_error_db": "model against the extracted core, other blocks schematic",
    "model.im3_dbc": "model",
    "view.gain_delta_db": "extracted core, merged against per finger, other blocks schematic",
    "ctrl_bench.failures": "RTL in Icarus",
    "flow.setup_slack_ns": "routed layout of the stock flow",
    "flow.hold_slack_ns": "routed layout of the stock flow",
    "flow.route_violations": "routed layout of the stock flow",
}


def views(files=ROW_FILES):
    # Map each row's text to its view
    rows = [row for path in files for row in tomllib.loads(Path(path).read_text()).get("spec", [])]
    return {row["about"]: VIEWS.get(row["figure"], VIEW) for row in rows}


def margin(limit, worst):
    # Return the margin of worst to the limit cell's bounds as text, or "" with no numeric limit
    number = tm.NUMBER.pattern
    bounds = re.fullmatch(rf"(?:at least ({number}))?(?:, )?(?:at most ({number}))?", limit)
    if not bounds or not any(bounds.groups()) or not tm.NUMBER.fullmatch(worst):
        return ""
    value = float(worst)
    distances = []
    if bounds.group(1) is not None:
        distances.append(value - float(bounds.group(1)))
    if bounds.group(2) is not None:
        distances.append(float(bounds.group(2)) - value)
    return f"{min(distances):.4g}"


def convert(text, files=ROW_FILES):
    by_text = views(files)
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3 or "Status" not in lines[0]:
        raise SystemExit("results_table.py: no results table in the input")
    out = ["| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status | View |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != 8:
            raise SystemExit(f"results_table.py: unparsed row: {line}")
        status = cells[7]
        measured = not status.startswith("not measured")
        cells[7] = status.replace(" on the schematic", "")
        about = cells[0].replace("\\|", "|")
        if about not in by_text:
            raise SystemExit(f"results_table.py: no row of {' or '.join(str(path) for path in files)} reads: {about}")
        cells.insert(3, margin(cells[1], cells[2]) if measured else "")
        out.append("| " + " | ".join(cells + [by_text[about] if measured else ""]) + " |")
    return "\n".join(out) + "\n"


def list_table(markdown):
    # Rewrite the converted table as a reStructuredText list-table for the datasheet
    lines = markdown.splitlines()
    rows = [[cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
            for line in [lines[0]] + lines[2:]]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        for index, cell in enumerate(row):
            out.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return "\n".join(out) + "\n"


def main(argv):
    arguments = argv[1:]
    rst = "--rst" in arguments
    arguments = [argument for argument in arguments if argument != "--rst"]
    source = Path(arguments[0]) if arguments else Path("build/signoff/tulip/spec/table.md")
    try:
        text = source.read_text()
    except OSError as error:
        raise SystemExit(f"results_table.py: {error}")
    table = convert(text)
    sys.stdout.write(list_table(table) if rst else table)


if __name__ == "__main__":
    main(sys.argv)
