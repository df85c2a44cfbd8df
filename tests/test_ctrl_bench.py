# Known-answer tests of the control logic testbench

import os
import shutil

import pytest

from helpers import CASES, expect_failure, run_script

import ctrl_bench
import tulip_measure as tm

SCRIPT = "ctrl_bench.py"
LOGIC = CASES / "ctrl"
CHECKS = 320


def run_bench(folder, rtl=None):
    arguments = [] if rtl is None else [str(rtl)]
    result, figures = run_script(SCRIPT, folder, arguments=arguments)
    assert result.returncode == 0, result.stderr
    return result, figures


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
class TestSimulation:
    def test_design_passes(self, case):
        print("The design's own RTL fails no check")
        result, figures = run_bench(case)
        assert figures == {"failures": 0}
        assert f"0 of {CHECKS} checks failed" in result.stdout

    def test_de_morgan_slip(self, case):
        print("~en & ~hp for b_on_n fails value and complement in 2 patterns of 16 reset and 16 step cases")
        _, figures = run_bench(case, LOGIC / "demorgan.sv")
        assert figures == {"failures": 32}

    def test_undriven_output(self, case):
        print("An undriven b_on is unknown, wrong and not complementary in every one of 32 cases")
        _, figures = run_bench(case, LOGIC / "undriven.sv")
        assert figures == {"failures": 96}

    def test_compile_error(self, case):
        print("RTL that does not compile must fail")
        expect_failure(SCRIPT, case, "iverilog failed", arguments=[str(LOGIC / "syntax.sv")])

    def test_simulation_stops(self, case):
        print("A simulation that stops with an error must fail")
        expect_failure(SCRIPT, case, "vvp exited with 1", arguments=[str(LOGIC / "fatal.sv")])

    def test_missing_rtl(self, case):
        print("A missing RTL file must fail")
        expect_failure(SCRIPT, case, "missing", arguments=[str(LOGIC / "absent.sv")])


def test_missing_iverilog(case):
    print("Without iverilog on the PATH the bench must fail")
    environment = dict(os.environ, SIGNOFF_DIR=str(case), PATH=str(case))
    expect_failure(SCRIPT, case, "iverilog is not installed", environment)


# Log reader

def test_log_known_answer():
    print("A log with two failure lines of 320 checks")
    checks, failed = ctrl_bench.read_log(LOGIC / "two_failures.log")
    assert checks == CHECKS
    assert len(failed) == 2
    assert failed[1].startswith("FAIL step from 00: on_n matches")


GARBLED = {
    "unfinished": (lambda text: text.replace("tulip_ctrl_tb: done\n", ""), "did not finish"),
    "no_count": (lambda text: text.replace("failures = 2\n", ""), "lacks its failures count"),
    "no_checks": (lambda text: text.replace("checks = 320\n", ""), "lacks its checks count"),
    "zero_checks": (lambda text: text.replace("checks = 320", "checks = 0"), "made no checks"),
    "word_count": (lambda text: text.replace("failures = 2", "failures = two"), "not a count"),
    "negative_count": (lambda text: text.replace("failures = 2", "failures = -2"), "not a count"),
    "count_short": (lambda text: text.replace("failures = 2", "failures = 1"), "lists 2"),
    "count_long": (lambda text: text.replace("failures = 2", "failures = 3"), "lists 2"),
    "twice": (lambda text: text + "failures = 2\n", "given twice"),
    "empty": (lambda text: "", "empty"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_log_garbled(case, name):
    change, reason = GARBLED[name]
    print(f"A log that is {name.replace('_', ' ')} must fail")
    path = case / "ctrl_bench.log"
    path.write_text(change((LOGIC / "two_failures.log").read_text()))
    with pytest.raises(tm.MeasureError, match=reason):
        ctrl_bench.read_log(path)


def test_log_missing(case):
    print("A missing log must fail")
    with pytest.raises(tm.MeasureError, match="missing"):
        ctrl_bench.read_log(case / "ctrl_bench.log")
