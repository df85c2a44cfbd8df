# Tests of the netlist reader behind the stress probes and the drain readings

import subprocess
import sys

import pytest

from helpers import IP_CELLS, IP_DECK, IP_NETS, IP_READINGS, SCRIPTS, write_ip, write_netlist

import tulip_netlist as tn


def devices_of(case):
    return {device.name: device for device in tn.kit_devices([case / "run.sp"])}


def test_devices_and_nets(case):
    print("Every transistor of the small IP, with its nets as ngspice names them")
    write_ip(case)
    found = devices_of(case)
    expected = {
        "xdut.xmbias": ("sg13_lv_nmos", ("rfi", "rfi", "vss_c", "vss_c")),
        "xdut.xcore.xmp": ("sg13_lv_nmos", ("xdut.xcore.mp", "rfi", "vss_c", "vss_c")),
        "xdut.xcore.xhp": ("sg13_hv_nmos", ("xdut.dp", "xdut.xcore.bias", "xdut.xcore.mp", "vss_c")),
        "xdut.xcore.xmn": ("sg13_lv_nmos", ("xdut.xcore.mn", "rfi", "vss_c", "0")),
        "xdut.xcore.xhn": ("sg13_hv_nmos", ("xdut.dn", "xdut.xcore.bias", "xdut.xcore.mn", "vss_c")),
        "xdut.xcore.xq": ("sg13_hv_pmos", ("xdut.xcore.bias", "xdut.xcore.bias", "vddh_c", "vddh_c")),
        "xdut.xctrl.x0.xp": ("sg13_lv_pmos", ("xdut.on", "en", "vddh_c", "vddh_c")),
        "xdut.xctrl.x0.xn": ("sg13_lv_nmos", ("xdut.on", "en", "vss_c", "vss_c")),
    }
    for name, (model, nets) in expected.items():
        device = found[name]
        print(f"  {name}: {device.model} {tuple(device.nets.values())}")
        assert device.model == model
        assert tuple(device.nets[terminal] for terminal in "dgsb") == nets
    assert set(found) == set(expected)
    assert set(tn.probe_nets(found.values())) == set(IP_NETS)


def test_drain_readings(case):
    print("Each drain is read from every element outside the core, with the sign of its terminal")
    write_ip(case)
    for half, net in (("p", "xdut.dp"), ("n", "xdut.dn")):
        reading = tn.port_reading([case / "run.sp"], net, "xdut.xcore")
        print(f"  {net}: {reading}")
        assert sorted(reading) == sorted(IP_READINGS[half])


@pytest.mark.parametrize(
    "change, reason",
    [
        (("XMbias rfi rfi vss vss sg13_lv_nmos", "XMbias rfi rfi vss vss sg13_lv_nfet"), "no definition of xdut.xmbias"),
        (("XMbias rfi rfi vss vss sg13_lv_nmos w=1u l=1u", "XV rfi en vss vss sg13_hv_svaricap"), "no stress rule"),
        (("XMbias rfi rfi vss vss sg13_lv_nmos w=1u l=1u", "MMbias rfi rfi vss vss sg13_lv_nmos w=1u"), "outside an X card"),
        (("XMbias rfi rfi vss vss sg13_lv_nmos", "XMbias rfi rfi vss sg13_lv_nmos"), "3 terminals"),
        ((".ends tulip_top", ""), "is not closed"),
    ],
    ids=["unknown model", "other kit device", "M card", "three terminals", "open subcircuit"],
)
def test_bad_netlist(case, change, reason):
    print(f"A netlist with '{change[1] or 'no .ends'}' must fail with '{reason}'")
    write_ip(case, deck=IP_DECK.replace(*change))
    with pytest.raises(tn.NetlistError, match=reason):
        tn.kit_devices([case / "run.sp"])


def test_unreadable_element_on_drain(case):
    print("A kit resistor on a drain has no current reading and must fail")
    write_ip(case, cells=IP_CELLS.replace("XLt cm vss vss coil l=0.5n", "XLt cm vss vss coil l=0.5n\nXRx dp vss vss rppd w=1u l=1u"))
    with pytest.raises(tn.NetlistError, match="no current reading for xdut.xomatch.xrx"):
        tn.port_reading([case / "run.sp"], "xdut.dp", "xdut.xcore")


def test_probe_list_command(case):
    print("The deck's probe list names every net, and a bad netlist prints an Error line")
    write_ip(case)
    output = case / "stress_nets.cmd"
    done = subprocess.run([sys.executable, str(SCRIPTS / "tulip_netlist.py"), "run.sp", output.name],
                          cwd=case, capture_output=True, text=True)
    print(f"  {done.stdout.strip()}")
    assert done.returncode == 0
    line = [text for text in output.read_text().splitlines() if text.startswith("set stress_nets")][0]
    assert set(line.split("(")[1].split(")")[0].split()) == set(IP_NETS)

    write_netlist(case, IP_DECK, "")
    done = subprocess.run([sys.executable, str(SCRIPTS / "tulip_netlist.py"), "run.sp", output.name],
                          cwd=case, capture_output=True, text=True)
    print(f"  {done.stdout.strip()}")
    assert done.returncode != 0
    assert done.stdout.startswith("Error: stress probes: no definition of xdut.xcore (core)")


def test_missing_netlist(case):
    print("A missing deck must fail")
    with pytest.raises(tn.NetlistError, match="is missing"):
        tn.kit_devices([case / "run.sp"])
