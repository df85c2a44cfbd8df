#!/usr/bin/env python3
# Model figures at every corner from a sign-off run
#
# Reads the log that the model bench leaves at each corner of
# `signoff run signoff/tulip.toml` (build/signoff/tulip/spec/model/CORNER/command.log)
# and writes its figures as one table, a column a corner. With --rst it
# writes a list-table for doc/datasheet.rst.

import re
import sys
from pathlib import Path

import results_table

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FOLDER = Path("build/signoff/tulip/spec/model")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")

# Figures in the table's order, with their words and digits
ROWS = (
    ("gain_error_db", "Model gain less transistor gain, larger error of 868 and 915 MHz", "dB", "{:+.4f}"),
    ("transistor_gain_868_db", "Transistor gain, HP, 868 MHz", "dB", "{:.2f}"),
    ("model_gain_868_db", "Model gain, HP, 868 MHz", "dB", "{:.2f}"),
    ("transistor_gain_915_db", "Transistor gain, HP, 915 MHz", "dB", "{:.2f}"),
    ("model_gain_915_db", "Model gain, HP, 915 MHz", "dB", "{:.2f}"),
    ("model_gain_lp_915_db", "Model gain, LP, 915 MHz", "dB", "{:.2f}"),
    ("op1db_hp_dbm", "Model output 1 dB compression point, HP", "dBm", "{:.2f}"),
    ("psat_hp_dbm", "Model output at the curves' top drive (2.5 V), HP", "dBm", "{:.2f}"),
    ("op1db_lp_dbm", "Model output 1 dB compression point, LP", "dBm", "{:.2f}"),
    ("psat_lp_dbm", "Model output at the curves' top drive (2.5 V), LP", "dBm", "{:.2f}"),
    ("im3_dbc", "Model two-tone IM3, HP, 4 dBm a tone", "dBc", "{:.2f}"),
    ("imbalance_db", "Model imbalance, mean and three sigma, 915 MHz", "dB", "{:+.3f}"),
    ("imbalance_sigma_db", "Model imbalance, sigma, 915 MHz", "dB", "{:.3f}"),
)


def read_log(path):
    # Return the figures that a log prints, refusing a repeated or garbled one
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"model_table.py: {error}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, token = match.groups()
        if not NUMBER.match(token):
            raise SystemExit(f"model_table.py: {path}: {name} is not a number: {token}")
        if name in figures:
            raise SystemExit(f"model_table.py: {path}: {name} is printed twice")
        figures[name] = float(token)
    return figures


def read_corner(path):
    # Return one corner's figures, every one of ROWS present
    figures = read_log(path)
    missing = [name for name, *_ in ROWS if name not in figures]
    if missing:
        raise SystemExit(f"model_table.py: {path}: no {', '.join(missing)}")
    return figures


def read_run(folder=FOLDER, corners=CORNERS):
    return {corner: read_corner(Path(folder) / corner / "command.log") for corner in corners}


def table(run, corners=CORNERS):
    # Return the rows as cells: words, one value a corner, unit
    return [[words] + [style.format(run[corner][name]) for corner in corners] + [unit]
            for name, words, unit, style in ROWS]


def markdown(run, corners=CORNERS):
    head = ["Figure", *corners, "Unit"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in table(run, corners)]
    return "\n".join(lines) + "\n"


def list_table(run, corners=CORNERS):
    return results_table.list_table(markdown(run, corners))


def main(argv):
    arguments = argv[1:]
    rst = "--rst" in arguments
    arguments = [argument for argument in arguments if argument != "--rst"]
    run = read_run(Path(arguments[0]) if arguments else FOLDER)
    sys.stdout.write(list_table(run) if rst else markdown(run))


if __name__ == "__main__":
    main(sys.argv)
