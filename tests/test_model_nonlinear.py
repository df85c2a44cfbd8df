# Known-answer tests of the model's transfer curves, compression and IM3

import math

import numpy as np
import pytest

from model import blocks, nonlinear
from model.bench import three_sigma, worst_error

A1 = 10.0
A3 = -2.0


def cubic_curve(a1, a3, top=1.0):
    # Single-tone gain of y = a1*x + a3*x^3: a1 + (3/4)*a3*A^2
    amplitude = np.geomspace(1e-3, top, 120)
    return nonlinear.Curve(amplitude, a1 + 0.75 * a3 * amplitude**2)


def single_stage(curve, gain=A1):
    return nonlinear.Lineup([nonlinear.Stage(gain, curve)], 50.0, 50.0)


@pytest.mark.parametrize("a3", [A3, -A3])
def test_im3_small_signal(a3):
    print(f"y = {A1:g} x + {a3:g} x^3, two tones of 0.02 V: IM3/tone = (3/4)|a3|A^2/|a1|")
    lineup = single_stage(cubic_curve(A1, a3))
    tone, product = nonlinear.two_tone(lineup, 0.02)
    found = abs(product) / abs(tone)
    expected = 0.75 * abs(a3) * 0.02**2 / A1
    print(f"  {20 * math.log10(found):.3f} dBc, expected {20 * math.log10(expected):.3f} dBc")
    assert abs(20 * math.log10(found / expected)) < 0.01


@pytest.mark.parametrize("a3", [A3, -A3])
def test_im3_exact(a3):
    print("for a cubic the two-tone products are exact: tone a1*A + (9/4)*a3*A^3, IM3 (3/4)*a3*A^3")
    lineup = single_stage(cubic_curve(A1, a3))
    amplitude = 0.2
    tone, product = nonlinear.two_tone(lineup, amplitude)
    expected_tone = A1 * amplitude + 2.25 * a3 * amplitude**3
    expected_product = 0.75 * a3 * amplitude**3
    print(f"  tone {tone.real:.6f} ({expected_tone:.6f}), IM3 {product.real:.6f} ({expected_product:.6f})")
    assert abs(tone - expected_tone) < 1e-6
    assert abs(product - expected_product) < 1e-6


def test_im3_at_output_level():
    print("IM3 at a set output level of each tone")
    lineup = single_stage(cubic_curve(A1, A3))
    level, emf = nonlinear.im3_dbc(lineup, 0.0)
    tone_v = math.sqrt(2 * 50 * 1e-3)
    expected_emf = tone_v / A1
    print(f"  tone EMF {emf:.6f} V, near {expected_emf:.6f} V; IM3 {level:.3f} dBc")
    tone, product = nonlinear.two_tone(lineup, emf)
    assert abs(lineup.power_dbm(tone)) < 1e-6
    assert abs(level - 20 * math.log10(abs(product) / abs(tone))) < 1e-9
    assert level == pytest.approx(20 * math.log10(0.75 * abs(A3) * emf**2 / (A1 + 2.25 * A3 * emf**2)), abs=0.01)


def test_compression_amplitude():
    print("1 dB compression of y = a1 x + a3 x^3 at A = sqrt(0.145 |a1/a3|)")
    lineup = single_stage(cubic_curve(A1, A3))
    pin, pout = lineup.sweep(-40.0, 20.0, 0.02)
    pin1db, op1db = nonlinear.compression_point(pin, pout)
    found = float(lineup.emf(pin1db))
    expected = math.sqrt(0.145 * abs(A1 / A3))
    print(f"  input amplitude {found:.5f} V, expected {expected:.5f} V; output {op1db:.3f} dBm")
    assert abs(found / expected - 1) < 0.003
    # The EMF's available power is E^2/(8R) and the load takes (a1*E)^2/(2R), so the gain is (2*a1)^2
    assert op1db == pytest.approx(pin1db + 20 * math.log10(2 * A1) - 1.0, abs=0.01)


def test_expansion_never_compresses():
    print("with a3 of the same sign as a1 the gain rises, so there is no 1 dB point")
    lineup = single_stage(cubic_curve(A1, -A3))
    pin, pout = lineup.sweep(-40.0, 20.0, 0.05)
    with pytest.raises(nonlinear.CurveError, match="never falls"):
        nonlinear.compression_point(pin, pout)


def test_sweep_stops_at_curve_end():
    print("the sweep ends where the drive leaves the curve")
    lineup = single_stage(cubic_curve(A1, A3, top=0.5))
    pin, _ = lineup.sweep(-40.0, 20.0, 0.05)
    assert float(lineup.emf(pin[-1])) <= 0.5
    assert float(lineup.emf(pin[-1] + 0.05)) > 0.5
    with pytest.raises(nonlinear.CurveError, match="past the curve"):
        cubic_curve(A1, A3, top=0.5)(0.6)


def test_two_stages_multiply():
    print("two cubic stages in a row: their small-signal gains multiply and both compress")
    first = nonlinear.Stage(2.0, cubic_curve(1.0, -0.1, top=4.0))
    second = nonlinear.Stage(5.0, cubic_curve(1.0, -0.02, top=20.0))
    lineup = nonlinear.Lineup([first, second], 50.0, 50.0)
    small = lineup(np.array([1e-4]))[0] / 1e-4
    assert abs(small - 10.0) < 1e-6
    x = 1.0
    middle = 2.0 * (1 - 0.075 * x**2) * x
    expected = 5.0 * (1 - 0.015 * middle**2) * middle
    assert abs(lineup(np.array([x]))[0] - expected) < 1e-3


def test_phase_curve():
    print("AM-PM: a gain that turns by 10 degrees at 1 V reads back its phase")
    amplitude = np.geomspace(0.01, 1.0, 40)
    turn = np.radians(10.0) * amplitude**2
    curve = nonlinear.Curve(amplitude, 3.0 * np.exp(1j * turn))
    assert np.degrees(np.angle(curve(np.array([1.0]))[0])) == pytest.approx(10.0, abs=0.01)
    assert np.degrees(np.angle(curve(np.array([0.5]))[0])) == pytest.approx(2.5, abs=0.02)


@pytest.mark.parametrize(
    "amplitude, gain, reason",
    [
        ([0.1, 0.2, 0.2], [1, 1, 1], "rise"),
        ([0.1, 0.2], [1, 1], "three points"),
        ([0.1, 0.2, 0.3], [1, np.nan, 1], "not finite"),
        ([0.1, 0.2, 0.3], [1, 0, 1], "no gain"),
    ],
)
def test_bad_curve(amplitude, gain, reason):
    print(f"a curve whose points fail ({reason}) is refused")
    with pytest.raises(nonlinear.CurveError, match=reason):
        nonlinear.Curve(amplitude, gain)


def write_cubic_sweep(path, a1, a3, freq=blocks.GAIN_FREQS_HZ[1]):
    # A transfer-curve file of y = a1*x + a3*x^3 with the bench's drive steps
    step = 1 / (freq * blocks.POINTS_PER_CYCLE)
    count = (blocks.LEAD_CYCLES + blocks.SWEEP_STEPS * blocks.STEP_CYCLES) * blocks.POINTS_PER_CYCLE + 1
    time = np.arange(count) * step
    level = np.minimum(np.floor(np.maximum(time * freq - blocks.LEAD_CYCLES + 1e-9, 0) / blocks.STEP_CYCLES), blocks.SWEEP_STEPS - 1)
    amplitude = blocks.sweep_amplitudes()[level.astype(int)]
    vin = amplitude * np.sin(2 * np.pi * freq * time)
    vmid = a1 * vin + a3 * vin**3
    table = np.column_stack([time, vin, vmid, 3 * vmid])
    np.savetxt(path, table, fmt="%.15e", header="time vin vmid vout", comments="")


def test_curve_from_a_sweep_file(case):
    print("a sweep file of y = a1 x + a3 x^3 gives back the cubic's single-tone gain at every step")
    path = case / "chain_sweep_hp_915.txt"
    write_cubic_sweep(path, 4.0, -0.5)
    steps = blocks.read_sweep(path)
    curve = nonlinear.Curve.from_phasors(steps["vin"], steps["vmid"])
    amplitude = blocks.sweep_amplitudes()
    expected = 20 * np.log10(np.abs(1 + 0.75 * (-0.5 / 4.0) * amplitude**2))
    print(f"  top step {amplitude[-1]:.3f} V: {curve.gain_db[-1]:.4f} dB, expected {expected[-1]:.4f} dB")
    assert np.allclose(curve.amplitude, amplitude, rtol=1e-6)
    assert np.allclose(curve.gain_db, expected, atol=1e-4)


@pytest.mark.parametrize("errors, expected", [((0.2, -0.3), -0.3), ((-0.3, 0.2), -0.3), ((0.3, -0.2), 0.3), ((-0.2, 0.3), 0.3)])
def test_worst_error(errors, expected):
    print(f"errors {errors}: the larger one, signed, is {expected}")
    assert worst_error(errors) == expected


@pytest.mark.parametrize("mean, sigma, expected", [(0.1, 0.05, 0.25), (-0.1, 0.05, -0.25), (0.0, 0.1, 0.3)])
def test_three_sigma(mean, sigma, expected):
    print(f"mean {mean}, sigma {sigma}: the bound further from zero is {expected}")
    assert three_sigma(mean, sigma) == pytest.approx(expected, abs=1e-12)
