# Model bench

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from model import blocks, networks, nonlinear
from model.blocks import GAIN_FREQS_HZ, BlockError
from model.nonlinear import CurveError

CURVE_FREQ_HZ = GAIN_FREQS_HZ[1]
SEEDS = 16
TONE_DBM = 4.0
MODES = {"hp": 1, "lp": 0}


def note(text):
    print(f"# {text}", flush=True)


def band_index(freq_axis, freq):
    index = int(np.argmin(np.abs(freq_axis - freq)))
    if abs(freq_axis[index] - freq) > 1:
        raise BlockError(f"the band holds no point at {freq / 1e6:g} MHz")
    return index


def ratio_db(ratio):
    return 20 * np.log10(np.abs(ratio))


class Model:
    """The blocks' networks, transfer curves and halves, cascaded"""

    def __init__(self, nets, seeds):
        self.networks = nets
        self.seeds = list(range(1, seeds + 1))
        self.curves = {}
        self.halves = {}
        self.tilts = {}

    # Small signal

    def chain(self, mode):
        return [self.networks["imatch"], self.networks["predrv"], self.networks[f"core_{mode}"], self.networks["omatch"]]

    def gain_db(self, mode, freq):
        cascade = networks.cascade(*self.chain(mode))
        return float(networks.gain_db(cascade)[band_index(cascade.f, freq)])

    def transistor_gain_db(self, freq):
        whole = self.networks["whole_hp"]
        return float(networks.gain_db(whole)[band_index(whole.f, freq)])

    def half_load(self, chain, freq):
        # Return each side's share of the chain's input impedance as a parallel R and C
        impedance = networks.input_impedance(chain, networks.BALUN_OHM)[band_index(chain[0].f, freq)]
        return networks.parallel_rc(impedance / 2, freq)

    def predrv_load(self, mode, freq):
        return self.half_load(self.chain(mode)[2:], freq)

    def imatch_load(self, freq):
        return self.half_load(self.chain("hp")[1:], freq)

    # Large signal

    def lineup(self, mode, freq=CURVE_FREQ_HZ):
        # Source EMF to the gates, the pre-driver, then the core into the balun port
        chain = self.chain(mode)
        entry, stages = networks.transfers(chain, networks.DIFFERENTIAL_OHM, networks.BALUN_OHM)
        k = band_index(chain[0].f, freq)
        return nonlinear.Lineup(
            [
                nonlinear.Stage(entry[k] * stages[0][k]),
                nonlinear.Stage(stages[1][k], self.curves[("predrv", mode, freq)]),
                nonlinear.Stage(stages[2][k] * stages[3][k], self.curves[("core", mode, freq)]),
            ],
            networks.DIFFERENTIAL_OHM,
            networks.BALUN_OHM,
        )

    def compression(self, mode, freq=CURVE_FREQ_HZ):
        # Return the output 1 dB point and the highest output within the curves
        pin, pout = self.lineup(mode, freq).sweep()
        return nonlinear.compression_point(pin, pout)[1], float(pout.max())

    def im3_dbc(self, tone_dbm=TONE_DBM, freq=CURVE_FREQ_HZ):
        return nonlinear.im3_dbc(self.lineup("hp", freq), tone_dbm)[0]

    # Imbalance

    def transmission(self, block, freq):
        # Output imbalance over input imbalance, from the nominal runs with a tilted drive
        balanced, tilted = self.tilts[block]
        return float((ratio_db(tilted[freq]) - ratio_db(balanced[freq])) / ratio_db(1 + blocks.TILT))

    def block_imbalance(self, block, freq):
        return np.array([ratio_db(self.halves[(block, seed)][freq]) for seed in self.seeds])

    def imbalance_terms(self, freq):
        # Return each block's samples and its weight at the drains
        t_pre = self.transmission("predrv", freq)
        t_core = self.transmission("core", freq)
        return {
            "imatch": (self.block_imbalance("imatch", freq), t_core * t_pre),
            "predrv": (self.block_imbalance("predrv", freq), t_core),
            "core": (self.block_imbalance("core", freq), 1.0),
        }

    def imbalance(self, freq):
        # Return the mean and sigma of the drains' imbalance, the blocks taken as independent
        terms = self.imbalance_terms(freq).values()
        mean = sum(weight * samples.mean() for samples, weight in terms)
        sigma = math.sqrt(sum((weight * samples.std(ddof=1)) ** 2 for samples, weight in terms))
        return float(mean), sigma


def simulate(folder, header, netlist, freqs=(CURVE_FREQ_HZ,), seeds=SEEDS, report=note):
    # Run every block deck at this corner and return the model
    writer = blocks.Writer(header, netlist)
    blocks.prepare(folder)
    runner = blocks.Runner(folder, report=report)
    try:
        # S-parameters first, since the loads of the other runs come from them
        sparams = runner.submit([writer.whole(), writer.imatch(), writer.predrv(), writer.core(), writer.omatch()])
        sweeps = runner.submit([writer.chain_sweep(mode, freq) for freq in freqs for mode in MODES.values()])
        runner.wait(sparams)
        model = Model(read_networks(folder), seeds)

        # The halves, loaded by what follows them in the cascade
        imatch_load = model.imatch_load(CURVE_FREQ_HZ)
        predrv_load = model.predrv_load("hp", CURVE_FREQ_HZ)
        halves = [writer.predrv_halves(predrv_load), writer.core_halves()]
        for seed in model.seeds:
            halves += [
                writer.imatch_halves(imatch_load, 1000 + seed),
                writer.predrv_halves(predrv_load, 2000 + seed),
                writer.core_halves(3000 + seed),
            ]
        halves = runner.submit(halves)
        runner.wait(sweeps + halves)
    finally:
        runner.close()
    return read_model(folder, freqs, seeds)


def read_model(folder, freqs=(CURVE_FREQ_HZ,), seeds=SEEDS):
    # Build the model from the results of a run folder
    folder = Path(folder)
    model = Model(read_networks(folder), seeds)
    for freq in freqs:
        for mode, number in MODES.items():
            steps = blocks.read_sweep(folder / f"{blocks.sweep_stem(number, freq)}.txt", freq)
            model.curves[("predrv", mode, freq)] = nonlinear.Curve.from_phasors(steps["vin"], steps["vmid"])
            model.curves[("core", mode, freq)] = nonlinear.Curve.from_phasors(*rising(steps["vmid"], steps["vout"]))
    for block in ("predrv", "core"):
        model.tilts[block] = (
            blocks.read_halves(folder / f"{block}_halves.txt"),
            blocks.read_halves(folder / f"{block}_halves_tilt.txt"),
        )
    for offset, block in ((1000, "imatch"), (2000, "predrv"), (3000, "core")):
        for seed in model.seeds:
            model.halves[(block, seed)] = blocks.read_halves(folder / f"{block}_halves_seed{offset + seed}.txt")
    return model


def rising(inputs, outputs, hold=1.05):
    # Keep the steps up to the first whose input amplitude no longer rises
    # The limiter folds the pre-driver's output back once it acts, and there the
    # core's curve ends. Between steps the interpolated pre-driver output can
    # rise a little past the largest step, so the last gain is held for 5
    # percent more drive.
    amplitude = np.abs(inputs)
    falls = np.flatnonzero(np.diff(amplitude) <= 0)
    kept = len(amplitude) if falls.size == 0 else int(falls[0]) + 1
    inputs, outputs = inputs[:kept], outputs[:kept]
    return np.append(inputs, inputs[-1] * hold), np.append(outputs, outputs[-1] * hold)


def read_networks(folder):
    # Ports are differential at 100 ohm, but for the balun's 50 ohm port
    nets = {}
    for name, stem, ports in (
        ("whole_hp", "whole_hp", (100, 50)),
        ("imatch", "imatch_hp", (100, 100)),
        ("predrv", "predrv_hp", (100, 100)),
        ("core_hp", "core_hp", (100, 100)),
        ("core_lp", "core_lp", (100, 100)),
        ("omatch", "omatch_hp", (100, 50)),
    ):
        freq, s = blocks.read_sparams(Path(folder) / f"{stem}.txt")
        nets[name] = networks.two_port(freq, s, list(ports), name)
    return nets


def figures(model):
    values = []

    # Small-signal gain against the whole circuit
    errors = []
    for freq in GAIN_FREQS_HZ:
        mhz = round(freq / 1e6)
        transistor = model.transistor_gain_db(freq)
        modelled = model.gain_db("hp", freq)
        values += [(f"transistor_gain_{mhz}_db", transistor), (f"model_gain_{mhz}_db", modelled)]
        errors.append(modelled - transistor)
    values.insert(0, ("gain_error_db", worst_error(errors)))
    values.append(("model_gain_lp_915_db", model.gain_db("lp", CURVE_FREQ_HZ)))

    # Compression, saturation and IM3 at 915 MHz
    for mode in MODES:
        op1db, top = model.compression(mode)
        values += [(f"op1db_{mode}_dbm", op1db), (f"psat_{mode}_dbm", top)]
    values.append(("im3_dbc", model.im3_dbc()))

    # Imbalance at 915 MHz, and at 868 MHz beside it
    mean, sigma = model.imbalance(CURVE_FREQ_HZ)
    values += [
        ("imbalance_db", three_sigma(mean, sigma)),
        ("imbalance_mean_db", mean),
        ("imbalance_sigma_db", sigma),
        ("imbalance_868_db", three_sigma(*model.imbalance(GAIN_FREQS_HZ[0]))),
    ]
    return values


def worst_error(errors):
    return max(errors, key=abs)


def three_sigma(mean, sigma):
    # Return mean plus or minus three sigma, whichever lies further from zero
    return mean + math.copysign(3 * sigma, mean)


def describe(model):
    # Notes on the blocks beside the figures
    for name in ("imatch", "predrv", "core_hp", "core_lp", "omatch"):
        net = model.networks[name]
        note(f"{name}: S21 {networks.gain_db(net)[band_index(net.f, CURVE_FREQ_HZ)]:+.3f} dB at 915 MHz")
    for (block, mode, freq), curve in model.curves.items():
        note(
            f"{block} {mode} curve at {freq / 1e6:.0f} MHz: {len(curve.amplitude)} steps to {curve.top:.3f} V, "
            f"gain {curve.gain_db.min():+.2f} to {curve.gain_db.max():+.2f} dB, phase {curve.phase_deg.min():+.2f} to {curve.phase_deg.max():+.2f} deg"
        )
    for block, (samples, weight) in model.imbalance_terms(CURVE_FREQ_HZ).items():
        note(f"{block} halves: mean {samples.mean():+.4f} dB, sigma {samples.std(ddof=1):.4f} dB, weight {weight:.3f}")


def run_paths(program):
    # Return the run folder, header and netlist that signoff sets
    try:
        return tuple(Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"{program}: {error.args[0]} is not set", file=sys.stderr)
        return None


def main():
    started = time.monotonic()
    paths = run_paths("model.bench")
    if paths is None:
        return 1
    folder, header, netlist = paths
    note(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, runs in {folder}")
    try:
        model = simulate(folder, header, netlist)
        describe(model)
        values = figures(model)
        for name, value in values:
            if not math.isfinite(value):
                raise CurveError(f"{name} is not finite")
    except (BlockError, CurveError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"model.bench: {type(error).__name__}: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    note(f"{time.monotonic() - started:.0f} s")
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
