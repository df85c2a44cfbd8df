# Known-answer tests of the flow's slack and routing figures

import shutil

import pytest

from helpers import CASES, check_close, expect_failure, measure_ok

SCRIPT = "flow_figures.py"
FLOW = CASES / "flow"
LOGS = "orfs/logs/ihp-sg13g2/tulip_ctrl/base"
REPORTS = "orfs/reports/ihp-sg13g2/tulip_ctrl/base"


def write_flow(folder, swap=False):
    # Copy the stored reports into a run folder, with the corners' paths swapped if asked
    for corner, source in (("slow", "fast" if swap else "slow"), ("fast", "slow" if swap else "fast")):
        lines = (FLOW / f"sta_{source}.rpt").read_text().splitlines(keepends=True)
        (folder / f"sta_{corner}.rpt").write_text(f"corner {corner}\n" + "".join(lines[1:]))
    (folder / LOGS).mkdir(parents=True)
    (folder / REPORTS).mkdir(parents=True)
    shutil.copy(FLOW / "route_metrics.json", folder / LOGS / "5_2_route.json")
    shutil.copy(FLOW / "route_drc.rpt", folder / REPORTS / "5_route_drc.rpt")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_flow_known_answer(case):
    print("Setup -0.35 ns at slow, hold 0.2536 ns at fast, 3 DRC violations and 1 antenna net")
    write_flow(case)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "setup_slack_ns", -0.35, 1e-6)
    check_close(figures, "hold_slack_ns", 0.2536, 1e-6)
    check_close(figures, "route_violations", 4, 0)


def test_flow_corners_swapped(case):
    print("The same worst values come from the other corner when the corners' paths swap")
    write_flow(case, swap=True)
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "setup_slack_ns", -0.35, 1e-6)
    check_close(figures, "hold_slack_ns", 0.2536, 1e-6)


def test_flow_clean(case):
    print("With every slack positive, the least one wins, and a clean router reports 0")
    write_flow(case)
    edit(case / "sta_slow.rpt", "-0.3500", "7.3500")
    (case / REPORTS / "5_route_drc.rpt").write_text("")
    edit(case / LOGS / "5_2_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 0')
    edit(case / LOGS / "5_2_route.json", '"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": 0')
    figures = measure_ok(SCRIPT, case)
    check_close(figures, "setup_slack_ns", 7.1074, 1e-6)
    check_close(figures, "route_violations", 0, 0)


@pytest.mark.parametrize("name", ["sta_slow.rpt", "sta_fast.rpt", f"{LOGS}/5_2_route.json", f"{REPORTS}/5_route_drc.rpt"])
def test_flow_missing_file(case, name):
    print(f"A missing {name} must fail")
    write_flow(case)
    (case / name).unlink()
    expect_failure(SCRIPT, case, "missing")


# Timing reports that must fail, as (file, old text, new text, reason)
BAD_TIMING = {
    "wrong_corner": ("sta_fast.rpt", "corner fast", "corner slow", "expected 'corner fast'"),
    "garbled_line": ("sta_slow.rpt", "path max", "#path max", "cannot read"),
    "infinite_slack": ("sta_fast.rpt", "path min en on 0.2536", "path min en on INF", "not a number"),
    "unknown_port": ("sta_slow.rpt", "path min hp b_on 0.6838", "path min vss b_on 0.6838", "not an input to an output"),
    "path_twice": ("sta_slow.rpt", "path min hp b_on 0.6838", "path min hp b_on 0.6838\npath min hp b_on 0.7", "given twice"),
    "no_outputs": ("sta_fast.rpt", "output b_on\noutput b_on_n\noutput on\noutput on_n\n", "", "not an input to an output"),
}


@pytest.mark.parametrize("name", sorted(BAD_TIMING))
def test_flow_bad_timing(case, name):
    file, old, new, reason = BAD_TIMING[name]
    print(f"A timing report with {name.replace('_', ' ')} must fail")
    write_flow(case)
    edit(case / file, old, new)
    expect_failure(SCRIPT, case, reason)


def test_flow_empty_paths(case):
    print("A report without any path must fail")
    write_flow(case)
    path = case / "sta_fast.rpt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("path")))
    expect_failure(SCRIPT, case, "has no max paths")


@pytest.mark.parametrize("port, side", [("hp", "starts at input"), ("on_n", "ends at output")])
def test_flow_untimed_port(case, port, side):
    print(f"A port with no min path ({port}) must fail")
    write_flow(case)
    path = case / "sta_slow.rpt"
    kept = [line for line in path.read_text().splitlines(True) if not (line.startswith("path min") and f" {port} " in line + " ")]
    path.write_text("".join(kept))
    expect_failure(SCRIPT, case, f"no min path {side} {port}")


def test_flow_drc_disagrees(case):
    print("A router report that disagrees with the router's metrics must fail")
    write_flow(case)
    edit(case / LOGS / "5_2_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 2')
    expect_failure(SCRIPT, case, "lists 3 violations but its metrics count 2")


def test_flow_drc_garbled(case):
    print("A router report with no violation entries must fail")
    write_flow(case)
    (case / REPORTS / "5_route_drc.rpt").write_text("garbled\n")
    expect_failure(SCRIPT, case, "no violation entries")


@pytest.mark.parametrize(
    "old, new, reason",
    [
        ("{", "[", "not JSON"),
        ('"detailedroute__antenna__violating__nets": 1', '"other": 1', "no count detailedroute__antenna__violating__nets"),
        ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"', "no count detailedroute__route__drc_errors"),
    ],
)
def test_flow_metrics_garbled(case, old, new, reason):
    print(f"Route metrics with {new!r} in place of {old!r} must fail")
    write_flow(case)
    edit(case / LOGS / "5_2_route.json", old, new)
    expect_failure(SCRIPT, case, reason)
