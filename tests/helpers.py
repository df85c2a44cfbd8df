# Shared test helpers

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
CASES = ROOT / "tests" / "cases"
if str(SCRIPTS) not in sys.path:
    sys.path.insert(0, str(SCRIPTS))

FIGURE = re.compile(r"(\w+) = ([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)")
LOAD = 50.0


# Script runner

def run_script(script, folder, environment=None, arguments=()):
    if environment is None:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment["OPENBLAS_NUM_THREADS"] = "1"
    result = subprocess.run(
        [sys.executable, str(SCRIPTS / script), *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=300,
    )
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("# "):
            continue
        match = FIGURE.fullmatch(line)
        assert match, f"{script} printed a stray line: {line!r}"
        assert match[1] not in figures, f"{script} printed {match[1]} twice"
        figures[match[1]] = float(match[2])
    return result, figures


def measure_ok(script, folder):
    result, figures = run_script(script, folder)
    assert result.returncode == 0, result.stderr
    return figures


def expect_failure(script, folder, reason, environment=None, arguments=()):
    result, figures = run_script(script, folder, environment, arguments)
    message = result.stderr.strip()
    print(f"  {script} exits {result.returncode}: {message}")
    assert result.returncode != 0
    assert figures == {}, f"figures printed despite the failure: {figures}"
    assert len(message.splitlines()) == 1, f"message is not one line: {message!r}"
    assert reason.lower() in message.lower(), f"expected '{reason}' in {message!r}"
    return message


def check_close(figures, name, expected, tolerance):
    print(f"  {name} = {figures[name]:.6g}, expected {expected:.6g} +- {tolerance:g}")
    assert abs(figures[name] - expected) <= tolerance


# File writers

def write_setup(path, values):
    path.write_text("".join(f"{key} = {value!r}\n" for key, value in values.items()))


def write_data(path, time, columns, scale="time"):
    names = [scale] + list(columns)
    table = np.column_stack([time] + [columns[name] for name in columns])
    np.savetxt(path, table, fmt="%.15e", header=" ".join(names), comments="")


def dbm_to_amplitude(power_dbm):
    return math.sqrt(2 * LOAD * 1e-3 * 10 ** (power_dbm / 10))


def amplitude_to_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * LOAD) / 1e-3)


# Netlists of a run folder
# The kit library only has to name the kit's subcircuits, as the parser reads nothing else from it.

KIT_LIBRARY = """* stand-in for the kit's model library
.subckt sg13_lv_nmos d g s b
.ends
.subckt sg13_lv_pmos d g s b
.ends
.subckt sg13_hv_nmos d g s b
.ends
.subckt sg13_hv_pmos d g s b
.ends
.subckt sg13_hv_svaricap g1 w g2 bn
.ends
.subckt cap_cmim plus minus
.ends
.subckt rppd 1 2 bn
.ends
"""


def write_netlist(folder, deck, cells=""):
    kit = folder / "kit"
    kit.mkdir(exist_ok=True)
    (kit / "models.lib").write_text(KIT_LIBRARY)
    (folder / "cells.spice").write_text(cells)
    header = "* run at test\n.lib kit/models.lib mos_tt\n.include cells.spice\n"
    (folder / "run.sp").write_text(header + deck)


# A small IP in the project's shape: a core on two drains, an output network, a bias
# device and a logic cell two levels down.

IP_DECK = """.subckt tulip_top rfi en rfo_p rfo_n vddh vss
Xcore rfi dp dn vddh vss core
Xomatch dp dn rfo_p rfo_n vddh vss omatch
Xctrl en on vddh vss ctrl
XMbias rfi rfi vss vss sg13_lv_nmos w=1u l=1u
.ends tulip_top
Xdut rfi en rfo_p rfo_n vddh_c vss_c tulip_top
Rload rfo_p rfo_n 100
Vvss vss_c 0 0
.control
set unused = ( x1 x2 )
.endc
"""

IP_CELLS = """* cells
.subckt core in dp dn vddh vss
XMp mp in vss vss sg13_lv_nmos w=10u l=0.13u
XHp dp bias mp vss sg13_hv_nmos w=10u
+ l=0.6u
XMn mn in vss 0 sg13_lv_nmos w=10u l=0.13u
XHn dn bias mn vss sg13_hv_nmos w={2*5u} l=0.6u
XQ bias bias vddh vddh sg13_hv_pmos w=1u l=0.5u
XRb bias vss vss rppd w=1u l=10u
Cwp dp vss 40f
Cwn dn vss 40f
.ends core

.subckt coil a b sub l=1n
L1 a mid {l}
R1 mid b 1
C1 a sub 10f
C2 b sub 10f
.ends coil

.subckt omatch dp dn op on vddh vss
XLp vddh dp vss coil l=2n
XLn vddh dn vss coil l=2n
XCp dp op cap_cmim w=10u l=10u
XCn dn on cap_cmim w=10u l=10u
XTp dp cm cap_cmim w=5u l=5u
XTn cm dn cap_cmim w=5u l=5u
XLt cm vss vss coil l=0.5n
.ends omatch

.subckt inv y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XN y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends inv

* a second definition, which ngspice ignores
.subckt inv y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends inv

.subckt ctrl en on vdd vss
X0 on en vdd vss inv
.ends ctrl
"""

# Every terminal net of the IP's transistors, and each half's reading as (vector, sign)
IP_NETS = ("rfi", "vss_c", "xdut.xcore.mp", "xdut.dp", "xdut.xcore.bias", "xdut.xcore.mn", "xdut.dn", "vddh_c", "xdut.on", "en")
IP_READINGS = {
    "p": (
        ("@r.xdut.xomatch.xlp.r1[i]", -1.0),
        ("@c.xdut.xomatch.xlp.c2[i]", 1.0),
        ("@r.xdut.xomatch.xcp.r1[i]", 1.0),
        ("@r.xdut.xomatch.xtp.r1[i]", 1.0),
    ),
    "n": (
        ("@r.xdut.xomatch.xln.r1[i]", -1.0),
        ("@c.xdut.xomatch.xln.c2[i]", 1.0),
        ("@r.xdut.xomatch.xcn.r1[i]", 1.0),
        ("@r.xdut.xomatch.xtn.r1[i]", -1.0),
    ),
}


def write_ip(folder, deck=IP_DECK, cells=IP_CELLS):
    write_netlist(folder, deck, cells)


def split_current(current, half, time, freq):
    # Spread a half's port current over its element columns so that only the right signs rebuild it
    # The shares carry other phases and a DC part that cancels in the sum.
    phase = 2 * np.pi * freq * time
    extra = (0.004 * np.cos(phase + 1.0), 0.003 * np.sin(phase - 0.4) + 0.002, -0.002 * np.cos(2 * phase))
    reading = IP_READINGS[half]
    shares = list(extra) + [None]
    columns = {}
    rest = -np.asarray(current, dtype=float)
    for (vector, sign), share in zip(reading, shares):
        if share is None:
            columns[vector] = rest / sign
        else:
            columns[vector] = share
            rest = rest - sign * share
    return columns
