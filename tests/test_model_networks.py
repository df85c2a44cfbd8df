# Known-answer tests of the model's two-port algebra

import numpy as np
import pytest

from model import networks

FREQS = np.array([868e6, 915e6])


def series(ohm, z0=50.0):
    z = ohm / z0
    s = np.array([[z, 2], [2, z]]) / (z + 2)
    return networks.two_port(FREQS, np.repeat(s[None], len(FREQS), axis=0), [z0, z0], f"series {ohm:g}")


def shunt(ohm, z0=50.0):
    y = z0 / ohm
    s = np.array([[-y, 2], [2, -y]]) / (y + 2)
    return networks.two_port(FREQS, np.repeat(s[None], len(FREQS), axis=0), [z0, z0], f"shunt {ohm:g}")


def pi_pad():
    # 6.02 dB pi pad in 50 ohm: shunt Z0*(K+1)/(K-1), series Z0*(K*K-1)/(2*K) with K = 2
    return [shunt(150.0), series(37.5), shunt(150.0)]


def test_pad_cascade():
    print("a pi pad of three two-ports has S21 of exactly 0.5 and no reflection")
    pad = networks.cascade(*pi_pad())
    print(f"  S21 {pad.s[0, 1, 0]:.6f}, S11 {abs(pad.s[0, 0, 0]):.2e}")
    assert np.allclose(pad.s[:, 1, 0], 0.5, atol=1e-12)
    assert np.allclose(pad.s[:, 0, 0], 0.0, atol=1e-12)
    assert np.allclose(networks.gain_db(pad), 20 * np.log10(0.5), atol=1e-9)


def test_two_pads():
    print("two pi pads in cascade lose 12.04 dB, not 6 or 24")
    both = networks.cascade(*(pi_pad() + pi_pad()))
    print(f"  {networks.gain_db(both)[0]:.4f} dB")
    assert np.allclose(networks.gain_db(both), 20 * np.log10(0.25), atol=1e-9)


def test_series_then_shunt():
    print("series 50 ohm then shunt 50 ohm, and the other way round: S21 = 0.4 by hand")
    # The series arm sees 50 || 50 = 25 ohm, so V2/E = 25/(50 + 50 + 25), S21 = 2*V2/E, and S11 comes from 75 ohm or 33 ohm
    chain = networks.cascade(series(50.0), shunt(50.0))
    swapped = networks.cascade(shunt(50.0), series(50.0))
    print(f"  S21 {chain.s[0, 1, 0].real:.6f} and {swapped.s[0, 1, 0].real:.6f}, S11 {chain.s[0, 0, 0].real:.4f} and {swapped.s[0, 0, 0].real:.4f}")
    assert np.allclose(chain.s[:, 1, 0], 0.4, atol=1e-12)
    assert np.allclose(swapped.s[:, 1, 0], 0.4, atol=1e-12)
    assert np.allclose(chain.s[:, 0, 0], 0.2, atol=1e-12)
    assert np.allclose(swapped.s[:, 0, 0], -0.2, atol=1e-12)


def test_voltages_along_the_chain():
    print("a 100 ohm source, series 50 ohm and a 50 ohm load: the load takes a quarter of the EMF")
    arm = networks.two_port(FREQS, series(50.0, 100.0).s, [100.0, 100.0], "arm")
    entry, stages = networks.transfers([arm], 100.0, 50.0)
    print(f"  first port {entry[0].real:.4f} of the EMF, arm gain {stages[0][0].real:.4f}")
    assert np.allclose(entry, 100 / 200, atol=1e-12)
    assert np.allclose(stages[0], 50 / 100, atol=1e-12)
    assert np.allclose(networks.input_impedance([arm], 50.0), 100.0, atol=1e-9)


def test_wire_between_impedances():
    print("series 30 ohm from 100 ohm into 50 ohm: S21 = 2*sqrt(100*50)/180, with two or three frequencies")
    for count in (2, 3):
        freqs = np.linspace(868e6, 915e6, count)
        z = 30.0 / 100.0
        arm = networks.two_port(freqs, np.repeat((np.array([[z, 2], [2, z]]) / (z + 2))[None], count, axis=0), [100.0, 100.0], "arm")
        wire = np.array([[-1 / 3, 2 * np.sqrt(2) / 3], [2 * np.sqrt(2) / 3, 1 / 3]])
        step = networks.two_port(freqs, np.repeat(wire[None], count, axis=0), [100.0, 50.0], "step")
        found = networks.cascade(arm, step).s[:, 1, 0]
        print(f"  {count} frequencies: {np.round(found.real, 6)}")
        assert np.allclose(found, 2 * np.sqrt(100 * 50) / 180, atol=1e-12)


def test_gain_matches_voltages():
    print("S21 of a chain between 100 and 50 ohm equals its transducer gain from the node voltages")
    one = networks.two_port(FREQS, series(30.0, 100.0).s, [100.0, 100.0], "one")
    two = networks.cascade(shunt(80.0), series(20.0))
    two = networks.two_port(FREQS, two.s, [100.0, 100.0], "two")
    # A plain wire seen from 100 ohm on one side and 50 ohm on the other
    wire = np.array([[-1 / 3, 2 * np.sqrt(2) / 3], [2 * np.sqrt(2) / 3, 1 / 3]])
    step = networks.two_port(FREQS, np.repeat(wire[None], len(FREQS), axis=0), [100.0, 50.0], "step")
    chain = [one, two, step]
    entry, stages = networks.transfers(chain, 100.0, 50.0)
    emf_ratio = entry * np.prod(stages, axis=0)
    expected = networks.gain_db(networks.cascade(*chain))
    found = networks.transducer_gain_db(emf_ratio, 100.0, 50.0)
    print(f"  {found[0]:.6f} dB against {expected[0]:.6f} dB")
    assert np.allclose(found, expected, atol=1e-9)


@pytest.mark.parametrize("ohm, farad", [(200.0, 1e-12), (75.0, -2e-12)])
def test_parallel_rc(ohm, farad):
    print(f"{ohm:g} ohm in parallel with {farad:g} F comes back from its impedance")
    omega = 2 * np.pi * 915e6
    impedance = 1 / (1 / ohm + 1j * omega * farad)
    resistance, capacitance = networks.parallel_rc(impedance, 915e6)
    assert abs(resistance - ohm) < 1e-9 * ohm
    assert abs(capacitance - farad) < 1e-9 * abs(farad)
