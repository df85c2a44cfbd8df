# Tests of the results table writer

import subprocess
import sys

import pytest

from helpers import CASES, SCRIPTS

import results_table

VIEW = "extracted core, other blocks schematic"


def test_markdown_rows():
    print("Three rows: two measured, one not, with escaped bars kept")
    lines = results_table.convert((CASES / "sheet_table.md").read_text()).splitlines()
    for line in lines:
        print(f"  {line}")
    assert lines[2] == f"| High-power quiescent power, both supplies | at most 80 | 71.067 | 8.933 | mW | tt | 71.067 | 71.067 | met | {VIEW} |"
    assert lines[3].startswith("| Peak \\|Vgs\\|, \\|Vgd\\| or \\|Vds\\| of any sg13_lv device, drive up to 6 dB past high-power compression, and disabled | at most 1.65 | 1.5084 | 0.1416 |")
    assert lines[4].endswith("| not measured (stretch) |  |")


def test_list_table_rows():
    print("The same rows as a list-table, ten cells a row")
    text = results_table.list_table(results_table.convert((CASES / "sheet_table.md").read_text()))
    print(text)
    lines = text.splitlines()
    assert lines[:3] == [".. list-table::", "   :header-rows: 1", ""]
    starts = [index for index, line in enumerate(lines) if line.startswith("   * -")]
    assert len(starts) == 4
    assert all(later - earlier == 10 for earlier, later in zip(starts, starts[1:]))
    assert lines[starts[1]] == "   * - High-power quiescent power, both supplies"
    assert lines[starts[1] + 2] == "     - 71.067"
    assert lines[starts[1] + 3] == "     - 8.933"
    assert lines[starts[1] + 9] == f"     - {VIEW}"
    assert lines[starts[2]].startswith("   * - Peak \\|Vgs\\|, \\|Vgd\\| or \\|Vds\\| of any sg13_lv device")
    assert lines[starts[3] + 2] == "     -"


def test_views_of_model_logic_and_view_rows():
    print("The model's, the logic's and the view check's rows get their own views, the transistor rows the extracted core")
    rows = [
        ("Model small-signal gain less transistor gain, larger error of 868 and 915 MHz", "dB",
         "model against the extracted core, other blocks schematic"),
        ("Model two-tone IM3 at 4 dBm per tone, high-power mode", "dBc", "model"),
        ("Failed checks of the control logic bench and reset test", "", "RTL in Icarus"),
        ("Worst hold slack of the routed control logic", "ns", "routed layout of the stock flow"),
        ("Simulated extracted core's HP gain less the per-finger extraction's", "dB",
         "extracted core, merged against per finger, other blocks schematic"),
        ("Rollett K, least over 10 MHz to 10 GHz, both modes", "", VIEW),
    ]
    text = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    text += "".join(f"| {about} | at most 1 | 0.5 | {unit} | tt | 0.5 | 0.5 | met on the schematic |\n" for about, unit, _ in rows)
    lines = results_table.convert(text).splitlines()[2:]
    for line, (_, _, view) in zip(lines, rows):
        print(f"  {line}")
        assert line.endswith(f"| met | {view} |")


@pytest.mark.parametrize(
    "limit, worst, expected",
    [("at least 10", "10.5", "0.5"), ("at most 3.6", "3.68", "-0.08"), ("at least -1, at most 1", "0.62", "0.38"),
     ("at least -1, at most 1", "-0.9", "0.1"), ("no limit", "4.1", ""), ("at most 0.6", "", "")],
)
def test_margin(limit, worst, expected):
    print(f"{limit}, worst {worst or 'none'}: margin {expected or 'none'}")
    assert results_table.margin(limit, worst) == expected


def test_unknown_row_fails():
    print("A row that neither the limits file nor the configuration holds must fail")
    text = (CASES / "sheet_table.md").read_text().replace("High-power quiescent power", "High-power idle power")
    with pytest.raises(SystemExit) as caught:
        results_table.convert(text)
    print(f"  refused: {caught.value}")
    assert "High-power idle power" in str(caught.value)


def test_garbled_row_fails():
    print("A row with a missing cell must fail")
    text = (CASES / "sheet_table.md").read_text().replace("| mW | tt |", "| mW |")
    with pytest.raises(SystemExit) as caught:
        results_table.convert(text)
    print(f"  refused: {caught.value}")
    assert "unparsed row" in str(caught.value)


def test_missing_file_fails(case):
    print("A table file that does not exist must fail")
    done = subprocess.run([sys.executable, str(SCRIPTS / "results_table.py"), "--rst", str(case / "absent.md")],
                          capture_output=True, text=True)
    print(f"  exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "absent.md" in done.stderr
