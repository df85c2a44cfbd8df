# tulip-drive waveform measurements

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import tulip_netlist
from tulip_netlist import GROUND

# Allowed wander of the time step, relative to the step
JITTER = 1e-6

# Fewest samples per cycle of an analysed frequency
MIN_SAMPLES_PER_CYCLE = 8

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# Stress kinds as (figure stem, device family, terminal pairs)
STRESS_KINDS = (
    ("lv_peak", "lv", ("gs", "gd", "ds")),
    ("hv_gate_peak", "hv", ("gs", "gd")),
    ("hv_vds_peak", "hv", ("ds",)),
    ("hv_drain_sub_peak", "hv", ("db",)),
)


# Drain nets of the halves, and the core instance whose port current they carry
DRAIN_NETS = {"p": "xdut.dp", "n": "xdut.dn"}
CORE = "xdut.xcore"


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
    device: str
    pair: str
    time: float

    def describe(self):
        return f"{self.value:.4f} V (v{self.pair}) on {self.device} at {self.time:.4e} s"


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


def read_table(path, scale, columns):
    # Return (first column, {name: column}) of a file that wrdata wrote with one scale
    lines = read_lines(path)

    # Check the header
    header_line, header = lines[0][0], lines[0][1].split()
    if header[0] != scale:
        raise MeasureError(f"{path} line {header_line}: first column is '{header[0]}', not '{scale}'")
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

    axis = table[:, 0]
    backward = np.flatnonzero(np.diff(axis) <= 0)
    if backward.size:
        raise MeasureError(f"{path}: {scale} does not increase after {axis[backward[0]]:.9e}")
    return axis, {name: table[:, header.index(name)] for name in columns}


def read_data(path, columns):
    time, kept = read_table(path, "time", columns)
    step = check_time_axis(time, path)
    return Waveform(Path(path), time, step, kept)


def check_time_axis(time, path):
    step = (time[-1] - time[0]) / (len(time) - 1)
    deltas = np.diff(time)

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


def interpolate(x, y, at):
    # Return y at x = at, linear between samples, where x rises
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not np.all(np.diff(x) > 0):
        raise MeasureError("interpolation needs a rising axis")
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:.3f} lies outside {x[0]:.3f} to {x[-1]:.3f}")
    return float(np.interp(at, x, y))


def drain_readings(path):
    # Return {half: [(vector, sign)]} for the current from each drain into everything outside the core
    try:
        return {half: tulip_netlist.port_reading([path], net, CORE) for half, net in DRAIN_NETS.items()}
    except tulip_netlist.NetlistError as error:
        raise MeasureError(str(error)) from None


def port_current(wave, reading):
    # Return the current into the core at a drain, the negative of what the outside elements draw from it
    return -sum(sign * wave[vector] for vector, sign in reading)


def settle_change(wave, name, freq, stop, block_cycles, blocks):
    # Return the largest amplitude change in dB between consecutive blocks that end at stop
    width = block_cycles / freq
    amplitude = [abs(phasor(wave, name, freq, stop - (blocks - k) * width, stop - (blocks - k - 1) * width)) for k in range(blocks)]
    if not all(value > 0 for value in amplitude):
        raise MeasureError(f"{wave.path}: {name} has no fundamental in a settling block")
    return max(abs(ratio_db(after, before)) for before, after in zip(amplitude, amplitude[1:]))


def read_devices(path):
    try:
        return tulip_netlist.kit_devices([path])
    except tulip_netlist.NetlistError as error:
        raise MeasureError(str(error)) from None


def refined_peak(values, index):
    # Take the vertex of the parabola through the highest sample and its neighbours
    # A sine sampled 32 times a cycle reads up to 0.5 percent low at the bare sample.
    if index == 0 or index == len(values) - 1:
        return float(values[index])
    before, centre, after = values[index - 1 : index + 2]
    bend = before - 2 * centre + after
    if not bend < 0:
        return float(centre)
    return float(centre - (after - before) ** 2 / (8 * bend))


def stress_peaks(wave, devices, keep=None):
    # Return the worst Peak of every stress kind over the kept samples
    if keep is None:
        keep = np.ones(len(wave.time), dtype=bool)
    if not np.any(keep):
        raise MeasureError(f"{wave.path}: no samples left for the stress peaks")
    time = wave.time[keep]
    zero = np.zeros(len(time))

    def voltage(net):
        return zero if net == GROUND else wave[net][keep]

    peaks = {}
    for stem, family, pairs in STRESS_KINDS:
        worst = None
        chosen = [device for device in devices if device.family == family]
        if not chosen:
            raise MeasureError(f"no sg13_{family} device for {stem}")
        for device in chosen:
            for pair in pairs:
                swing = np.abs(voltage(device.net(pair[0])) - voltage(device.net(pair[1])))
                index = int(np.argmax(swing))
                value = refined_peak(swing, index)
                if worst is None or value > worst.value:
                    worst = Peak(value, device.name, pair, float(time[index]))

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
