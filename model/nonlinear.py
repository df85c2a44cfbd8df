# Transfer curves, compression and IM3

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq


class CurveError(Exception):
    pass


class Curve:
    """Complex gain against input amplitude, over the small-signal gain"""

    def __init__(self, amplitude, gain):
        amplitude = np.asarray(amplitude, dtype=float)
        gain = np.asarray(gain, dtype=complex)
        if amplitude.ndim != 1 or len(amplitude) < 3 or amplitude.shape != gain.shape:
            raise CurveError("a curve needs at least three points of amplitude and gain")
        if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(gain))):
            raise CurveError("a curve point is not finite")
        if not (amplitude[0] > 0 and np.all(np.diff(amplitude) > 0)):
            raise CurveError("curve amplitudes must be positive and rise")
        if not np.all(np.abs(gain) > 0):
            raise CurveError("a curve point has no gain")

        # Normalise to the smallest drive, which must lie in the flat part
        self.amplitude = amplitude
        self.gain = gain / gain[0]
        self.gain_db = 20 * np.log10(np.abs(self.gain))
        self.phase_deg = np.degrees(np.unwrap(np.angle(self.gain)))
        level = 20 * np.log10(amplitude)
        self._gain_db = PchipInterpolator(level, self.gain_db)
        self._phase_deg = PchipInterpolator(level, self.phase_deg)

    @classmethod
    def from_phasors(cls, inputs, outputs):
        inputs = np.asarray(inputs, dtype=complex)
        return cls(np.abs(inputs), np.asarray(outputs, dtype=complex) / inputs)

    @property
    def top(self):
        return float(self.amplitude[-1])

    def __call__(self, amplitude):
        # Return the complex gain at each amplitude; below the first point the gain is flat
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude > self.top * (1 + 1e-9)):
            raise CurveError(f"drive of {np.max(amplitude):.4g} V lies past the curve's end at {self.top:.4g} V")
        level = 20 * np.log10(np.clip(amplitude, self.amplitude[0], None))
        return 10 ** (self._gain_db(level) / 20) * np.exp(1j * np.radians(self._phase_deg(level)))


class Stage:
    """A block's small-signal voltage gain in place, with its transfer curve"""

    def __init__(self, gain, curve=None):
        self.gain = complex(gain)
        self.curve = curve

    @property
    def top(self):
        return np.inf if self.curve is None else self.curve.top

    def __call__(self, envelope):
        envelope = np.asarray(envelope, dtype=complex)
        if self.curve is None:
            return self.gain * envelope
        return self.gain * self.curve(np.abs(envelope)) * envelope


class Lineup:
    """Stages in order, from the source EMF to the load voltage"""

    def __init__(self, stages, source_ohm, load_ohm):
        self.stages = list(stages)
        self.source_ohm = source_ohm
        self.load_ohm = load_ohm

    def __call__(self, envelope):
        for stage in self.stages:
            envelope = stage(envelope)
        return envelope

    def reach(self, emf):
        # Tell, for each EMF amplitude, whether every stage stays within its curve
        envelope = np.asarray(emf, dtype=complex)
        inside = np.ones(envelope.shape, dtype=bool)
        for stage in self.stages:
            inside &= np.abs(envelope) <= stage.top * (1 + 1e-9)
            envelope = stage(np.where(inside, envelope, 0))
        return inside

    def emf(self, power_dbm):
        # Return the EMF amplitude that makes power_dbm available from the source
        return np.sqrt(8 * self.source_ohm * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))

    def power_dbm(self, amplitude):
        return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * self.load_ohm) / 1e-3)

    def sweep(self, start_dbm=-40.0, stop_dbm=30.0, step_db=0.05):
        # Return the available input power and the output power, as far as every curve reaches
        pin = np.arange(start_dbm, stop_dbm + step_db / 2, step_db)
        emf = self.emf(pin)
        inside = self.reach(emf)
        if not inside[0]:
            raise CurveError(f"the sweep's first point at {start_dbm:g} dBm already lies past a curve")
        kept = int(np.argmin(inside)) if not np.all(inside) else len(pin)
        pin = pin[:kept]
        return pin, self.power_dbm(self(self.emf(pin)))


def compression_point(pin_dbm, pout_dbm, drop_db=1.0):
    # Return (pin, pout) where the gain first falls drop_db below that of the first point
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(pout_dbm, dtype=float) - pin_dbm
    target = gain[0] - drop_db
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise CurveError(f"the gain never falls {drop_db:g} dB within the sweep (lowest {gain.min() - gain[0]:+.3f} dB)")
    k = int(below[0])
    if k == 0:
        raise CurveError("the gain is compressed at the sweep's first point")
    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    pin = pin_dbm[k - 1] + fraction * (pin_dbm[k] - pin_dbm[k - 1])
    return float(pin), float(pin + gain[k - 1] + fraction * (gain[k] - gain[k - 1]))


def two_tone(lineup, tone_emf, samples=256):
    # Return the output tone and third-order product of two equal tones, over one beat period
    # Two tones of amplitude a are one carrier with the envelope 2a*cos(theta).
    theta = 2 * np.pi * np.arange(samples) / samples
    output = lineup(2 * tone_emf * np.cos(theta))
    spectrum = np.fft.fft(output) / samples
    return spectrum[1], spectrum[3]


def reach_limit(lineup, start):
    # Return the largest EMF amplitude that every curve still covers
    low = high = start
    while lineup.reach(np.array([high]))[0]:
        low, high = high, 2 * high
        if high > 1e3:
            return low
    for _ in range(60):
        middle = np.sqrt(low * high)
        if lineup.reach(np.array([middle]))[0]:
            low = middle
        else:
            high = middle
    return low


def im3_dbc(lineup, tone_dbm):
    # Return the IM3 level below each tone, and the tone EMF, when each tone reaches tone_dbm at the output
    def shortfall(emf):
        tone, _ = two_tone(lineup, emf)
        return lineup.power_dbm(tone) - tone_dbm

    # The envelope peaks at twice the tone, which must stay within every curve
    low = float(lineup.emf(-60.0))
    high = reach_limit(lineup, low) / 2
    if not (shortfall(low) < 0 < shortfall(high)):
        raise CurveError(f"no drive within the curves gives {tone_dbm:g} dBm a tone")
    emf = brentq(shortfall, low, high, xtol=1e-12, rtol=1e-10)
    tone, product = two_tone(lineup, emf)
    return float(20 * np.log10(np.abs(product) / np.abs(tone))), float(emf)
