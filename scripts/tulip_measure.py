# tulip-drive waveform measurements

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Allowed wander of the time step, relative to the step
JITTER = 1e-6

# Fewest samples per cycle of an analysed frequency
MIN_SAMPLES_PER_CYCLE = 8

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

HALVES = ("p", "n")

# Stress devices as (gate, drain, source)
LV_DEVICES = tuple(
    device
    for half in HALVES
    for device in (
        (f"ga_{half}", f"ma_{half}", "vsc"),
        (f"gb_{half}", f"mb_{half}", "vsc"),
        (f"pg_{half}", f"pd_{half}", f"ps_{half}"),
    )
)
HV_DEVICES = tuple(
    device
    for half in HALVES
    for device in (
        ("vcas", f"d_{half}", f"ma_{half}"),
        ("vcas", f"d_{half}", f"mb_{half}"),
    )
)
PROBE_COLUMNS = tuple(
    dict.fromkeys(node for device in LV_DEVICES + HV_DEVICES for node in device)
)

# Figure stem, devices and terminal pairs of each stress kind
STRESS_KINDS = (
    ("lv_peak", LV_DEVICES, ("vgs", "vgd", "vds")),
    ("hv_gate_peak", HV_DEVICES, ("vgs", "vgd")),
    ("hv_vds_peak", HV_DEVICES, ("vds",)),
)
TERMINALS = {"vgs": (0, 2), "vgd": (0, 1), "vds": (1, 2)}


class MeasureError(Exception):
    pass


@dataclass
class Waveform:
    path: Path
    time: np.ndarray
    step: float
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def start(self):
        return float(self.time[0])

    @property
    def stop(self):
        return float(self.time[-1])


@dataclass
class Peak:
    value: float
    device: tuple
    term: str
    time: float

    def describe(self):
        return f"{self.value:.4f} V {self.term} on ({', '.join(self.device)}) at {self.time:.4e} s"


def note(text):
    print(f"# {text}", flush=True)


def run_folder():
    name = os.environ.get("SIGNOFF_DIR", "")
    if not name:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def read_lines(path):
    # Return (line number, text) of every line that is not blank
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not plain text") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    return lines


def parse_number(token, path, line):
    if not NUMBER.fullmatch(token):
        raise MeasureError(f"{path} line {line}: '{token}' is not a number")
    return float(token)


def read_setup(path, keys):
    values = {}
    for line, text in read_lines(path):
        fields = text.split()
        if len(fields) != 3 or fields[1] != "=":
            raise MeasureError(f"{path} line {line}: expected 'key = value'")
        key = fields[0]
        if key in values:
            raise MeasureError(f"{path} line {line}: {key} is given twice")
        values[key] = parse_number(fields[2], path, line)

    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return {key: values[key] for key in keys}


def read_data(path, columns):
    lines = read_lines(path)

    # Check the header
    header_line, header = lines[0][0], lines[0][1].split()
    if header[0] != "time":
        raise MeasureError(f"{path} line {header_line}: first column is '{header[0]}', not 'time'")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column {repeated[0]} appears twice")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks column {', '.join(missing)}")

    # Check every row whole, and look for the culprit only in a row that fails
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows of data")
    width = len(header)
    number = NUMBER.pattern
    row_pattern = re.compile(rf"\s*{number}(?:\s+{number}){{{width - 1}}}\s*")
    for line, text in rows:
        if row_pattern.fullmatch(text):
            continue
        fields = text.split()
        if len(fields) != width:
            raise MeasureError(f"{path} line {line}: {len(fields)} fields, header has {width}")
        for token in fields:
            parse_number(token, path, line)
        raise MeasureError(f"{path} line {line}: cannot read the row")
    table = np.array(" ".join(text for _, text in rows).split(), dtype=float).reshape(-1, width)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value overflows")

    time = table[:, 0]
    step = check_time_axis(time, path)
    kept = {name: table[:, header.index(name)] for name in columns}
    return Waveform(Path(path), time, step, kept)


def check_time_axis(time, path):
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0:
        raise MeasureError(f"{path}: time does not increase")
    deltas = np.diff(time)
    backward = np.flatnonzero(deltas <= 0)
    if backward.size:
        raise MeasureError(f"{path}: time does not increase after {time[backward[0]]:.9e} s")

    # ngspice writes 9 digits unless numdgt is raised, which makes a long sweep's
    # time axis wander by 1e-4 of the step. Fail such a file rather than widen the tolerance.
    worst = int(np.argmax(np.abs(deltas - step)))
    if abs(deltas[worst] - step) > JITTER * step:
        raise MeasureError(
            f"{path}: time step is not uniform after {time[worst]:.9e} s "
            f"({deltas[worst]:.9e} s against {step:.9e} s, is numdgt set to 15?)"
        )
    return step


def check_span(wave, start, stop):
    slack = wave.step * (1 + JITTER)
    if wave.start > start + slack or wave.stop < stop - slack:
        raise MeasureError(
            f"{wave.path} spans {wave.start:.6e} to {wave.stop:.6e} s, "
            f"short of {start:.6e} to {stop:.6e} s"
        )


def edge_terms(wave, name, instant):
    # Fit a parabola through the three samples centred nearest the edge
    values = wave[name]
    middle = int(round((instant - wave.start) / wave.step))
    middle = min(max(middle, 1), len(values) - 2)
    before, centre, after = values[middle - 1 : middle + 2]
    slope = (after - before) / (2 * wave.step)
    curvature = (after - 2 * centre + before) / wave.step**2
    offset = instant - wave.time[middle]
    return centre + slope * offset + curvature * offset**2 / 2, slope + curvature * offset, curvature


def phasor(wave, name, freq_hz, start, stop):
    # Return the complex amplitude A*exp(j*phi) of A*cos(2*pi*f*t + phi) over [start, stop]
    if stop - start <= 0:
        raise MeasureError(f"{wave.path}: empty analysis window")
    if wave.step * freq_hz * MIN_SAMPLES_PER_CYCLE > 1:
        raise MeasureError(
            f"{wave.path}: time step {wave.step:.3e} s is too coarse for {freq_hz:.6e} Hz"
        )
    tolerance = JITTER * wave.step
    if start < wave.start - tolerance or stop > wave.stop + tolerance:
        raise MeasureError(
            f"{wave.path}: window {start:.6e} to {stop:.6e} s lies outside the data"
        )

    # Sum the whole sample intervals inside the window
    omega = 2 * math.pi * freq_hz
    first = int(np.searchsorted(wave.time, start - tolerance, "left"))
    last = int(np.searchsorted(wave.time, stop + tolerance, "right")) - 1
    if last - first < 2:
        raise MeasureError(f"{wave.path}: window {start:.6e} to {stop:.6e} s holds too few samples")
    inner = wave.time[first : last + 1]
    product = wave[name][first : last + 1] * np.exp(-1j * omega * inner)
    total = wave.step * (np.sum(product) - (product[0] + product[-1]) / 2)

    # Add the partial intervals at both edges
    # Over whole cycles the trapezoid error cancels, except in an interval cut by an edge.
    # The missing part of its second-order term is added there.
    for instant, width, inside in (
        (start, max(inner[0] - start, 0.0), product[0]),
        (stop, max(stop - inner[-1], 0.0), product[-1]),
    ):
        value, slope, curvature = edge_terms(wave, name, instant)
        turn = np.exp(-1j * omega * instant)
        total += (value * turn + inside) * width / 2
        bend = (curvature - 2j * omega * slope - omega**2 * value) * turn
        total += (wave.step**2 - width**2) / 12 * width * bend

    return complex(2 * total / (stop - start))


def power_dbm(amplitude_v, load_ohm):
    if not amplitude_v > 0:
        raise MeasureError("fundamental amplitude is zero")
    return 10 * math.log10(amplitude_v**2 / (2 * load_ohm) / 1e-3)


def ratio_db(numerator, denominator):
    if not (numerator > 0 and denominator > 0):
        raise MeasureError("cannot take the ratio of a zero amplitude")
    return 20 * math.log10(numerator / denominator)


def compression_point(pin_dbm, pout_dbm, drop_db=1.0):
    # Return (pin, pout) where the gain first falls drop_db below that of step 0
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    gain = pout_dbm - pin_dbm
    target = gain[0] - drop_db
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasureError(
            f"gain never falls {drop_db:g} dB (from {gain[0]:.3f} dB, lowest {gain.min():.3f} dB)"
        )
    k = int(below[0])
    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    pin = pin_dbm[k - 1] + fraction * (pin_dbm[k] - pin_dbm[k - 1])
    pout = pout_dbm[k - 1] + fraction * (pout_dbm[k] - pout_dbm[k - 1])
    return float(pin), float(pout)


def gain_at_output(pout_dbm, gain_db, level_dbm):
    # Return the gain where the output first reaches level_dbm, or None
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    above = np.flatnonzero(pout_dbm >= level_dbm)
    if above.size == 0:
        return None
    k = int(above[0])
    if k == 0:
        if pout_dbm[0] == level_dbm:
            return float(gain_db[0])
        raise MeasureError(f"output starts above {level_dbm:g} dBm at {pout_dbm[0]:.3f} dBm")
    fraction = (level_dbm - pout_dbm[k - 1]) / (pout_dbm[k] - pout_dbm[k - 1])
    return float(gain_db[k - 1] + fraction * (gain_db[k] - gain_db[k - 1]))


def step_index(time, period):
    # Keep a sample that sits on a step boundary in the later step despite rounding
    return np.floor(time / period + 1e-9).astype(int)


def stress_peaks(wave, keep=None):
    # Return the worst Peak of every stress kind over the kept samples
    if keep is None:
        keep = np.ones(len(wave.time), dtype=bool)
    if not np.any(keep):
        raise MeasureError(f"{wave.path}: no samples left for the stress peaks")
    time = wave.time[keep]

    peaks = {}
    for stem, devices, terms in STRESS_KINDS:
        worst = None
        for device in devices:
            for term in terms:
                high, low = TERMINALS[term]
                swing = np.abs(wave[device[high]][keep] - wave[device[low]][keep])
                index = int(np.argmax(swing))
                if worst is None or swing[index] > worst.value:
                    worst = Peak(float(swing[index]), device, term, float(time[index]))

        # Refuse a zero peak, which would pass any rating and can only mean dead probes
        if not worst.value > 0:
            raise MeasureError(f"{wave.path}: every {stem} voltage is zero, so the probes carry nothing")
        peaks[stem] = worst
    return peaks


def whole_number(value, what):
    if abs(value - round(value)) > 1e-9 or round(value) < 1:
        raise MeasureError(f"{what} must be a positive whole number, not {value:g}")
    return int(round(value))


def positive(value, what):
    if not value > 0:
        raise MeasureError(f"{what} must be positive, not {value:g}")
    return value


def run(measure):
    # Print figures only once every one of them exists
    script = Path(sys.argv[0]).name
    try:
        figures = measure(run_folder())
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"{script}: {type(error).__name__}: {message}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {value:.8g}")
    return 0
