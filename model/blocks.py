# Block decks of the model

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "fixture.sp"
TOP = ROOT / "circuits" / "tulip_top.sp"

# Small-signal band, with points on 868 and 915 MHz
BAND_HZ = (865e6, 923e6)
BAND_POINTS = 59
GAIN_FREQS_HZ = (868e6, 915e6)

# Drive sweep of the transfer curves, in volts of differential amplitude
# Coarse steps below compression, where the gain is flat, then 1.5 dB steps.
SWEEP_START_V = 0.01
SWEEP_COARSE_DB = 6.0
SWEEP_COARSE_STEPS = 4
SWEEP_STEP_DB = 1.5
SWEEP_STEPS = 21
LEAD_CYCLES = 10
STEP_CYCLES = 12
WINDOW_CYCLES = 6
POINTS_PER_CYCLE = 64

# Halves runs in 1 MHz steps, because ngspice can drop the last of two points
HALVES_POINTS = 48

# Share of input imbalance for the imbalance transmission runs
TILT = 0.01

SWEEP_COLUMNS = ("vin", "vmid", "vout")
SPARAM_COLUMNS = tuple(f"s{row}{col}_{part}" for row in (1, 2) for col in (1, 2) for part in ("re", "im"))
PARTS = {"re": "real", "im": "imag"}
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
FATAL = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|doAnalyses|cannot open", re.IGNORECASE | re.MULTILINE)


class BlockError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    outputs: tuple = ()
    extra: dict = field(default_factory=dict)


# Block instances, wired as in the IP but written out here, so that the
# block benches stand apart from the top cell's wiring
CONTROL = "Xctrl en_c hp_c on on_n b_on b_on_n vddl_c vss_c tulip_ctrl"
CASCODE = "Xcbias vddh_c vcasa vcasb on_n b_on_n vss_c tulip_cbias"
IMATCH = "Ximatch rfi_p rfi_n gp gn vb vss_c tulip_imatch"
PREDRV = "Xpredrv gp gn pdp pdn vb ipk on_n vddl_c vss_c tulip_predrv"
LIMIT = "Xlimit dp dn vcasa vcasb pdp pdn ipk vddh_c vddl_c vss_c tulip_limit"
# The limiter's shunt loads the pre-driver's outputs, so the pre-driver's
# block benches carry it, its drain inputs resting on vddh with no signal
LIMIT_IDLE = "Xlimit vddh_c vddh_c vcasa vcasb pdp pdn ipk vddh_c vddl_c vss_c tulip_limit"
CORE = "Xcore pdp pdn dp dn vcasa vcasb xa xb vga vgb on_n b_on_n vss_c tulip_core"
OMATCH = "Xomatch dp dn rfo_p rfo_n vddh_c vss_c tulip_omatch"
BALUN_LOAD = "Rload out 0 50"


def bias(reference="vb", peak="ipk"):
    return f"Xbias iref {reference} {peak} xa xb vga vgb vcasa vcasb on on_n b_on b_on_n vddh_c vddl_c vss_c tulip_bias"


# Netlist pieces

def join_lines(text):
    # Return the lines of a SPICE text with continuation lines joined
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def fixture_lines(path=FIXTURE):
    # Return the fixture without its .include lines
    lines = [line for line in join_lines(Path(path).read_text()) if not line.lower().startswith(".include")]
    if not any(line.split()[:1] == ["Xdut"] for line in lines):
        raise BlockError(f"{path} has no Xdut line")
    return lines


def element_nodes(line):
    fields = line.split()
    if not fields or fields[0][0].upper() not in "RLCVI":
        return []
    return fields[1:3]


def split_fixture(lines):
    # Return (supply lines, output lines) of the fixture, less the device under test
    # The output lines are every element reached from rfo_p and rfo_n without crossing ground.
    reached = {"rfo_p", "rfo_n"}
    output = set()
    grown = True
    while grown:
        grown = False
        for index, line in enumerate(lines):
            nodes = element_nodes(line)
            if index in output or not reached.intersection(nodes):
                continue
            output.add(index)
            reached.update(node for node in nodes if node != "0")
            grown = True
    if "out" not in reached:
        raise BlockError("the fixture's output network does not reach the balun port out")
    supply = [line for index, line in enumerate(lines) if index not in output and line.split()[:1] != ["Xdut"]]
    return supply, [lines[index] for index in sorted(output)]


def top_subckt(path=TOP):
    text = Path(path).read_text()
    match = re.search(r"^\.subckt tulip_top\b.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BlockError(f"{path} holds no .subckt tulip_top")
    return match.group(0)


def port(number, plus, minus, centre, ohm=100.0):
    # Differential port through an ideal centre-tapped transformer
    return [
        f"Vport{number} pd{number} 0 dc 0 ac {1 if number == 1 else 0} portnum {number} z0 {ohm:g}",
        f"Vsp{number} xp{number} {plus} 0",
        f"Vsn{number} xn{number} {minus} 0",
        f"Ep{number} xp{number} {centre} pd{number} 0 0.5",
        f"En{number} {centre} xn{number} pd{number} 0 0.5",
        f"Fp{number} pd{number} 0 Vsp{number} 0.5",
        f"Fn{number} pd{number} 0 Vsn{number} -0.5",
    ]


def balun_port(number):
    return [f"Vport{number} out 0 dc 0 ac 0 portnum {number} z0 50"]


def mismatch_header(text, seed):
    # Switch the device libraries to their mismatch sections and set the seed
    switched = 0
    lines = []
    for line in text.splitlines():
        match = re.match(r"(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP)\.lib\s+)(\w+)\s*$", line, re.IGNORECASE)
        if match and not match.group(2).endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            switched += 1
        lines.append(line)
    if switched != 4:
        raise BlockError(f"the header names {switched} of the four device libraries")
    text, found = re.subn(r"\bseed=\d+", f"seed={seed}", "\n".join(lines) + "\n")
    if found != 1:
        raise BlockError("the header sets no seed")
    return text


# Decks

class Writer:
    def __init__(self, header, netlist, fixture=FIXTURE):
        self.header = str(Path(header).resolve())
        self.netlist = str(Path(netlist).resolve())
        self.fixture = fixture_lines(fixture)
        self.supply, self.output = split_fixture(self.fixture)

    def opening(self, title, header=None):
        return [title, f".include {header or self.header}", f".include {self.netlist}"]

    def sparam_control(self, stem, modes):
        lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
        for index, mode in enumerate(modes):
            if index:
                lines += [f"alterparam mode={mode}", "reset"]
            lines += [f"sp lin {BAND_POINTS} {BAND_HZ[0]:g} {BAND_HZ[1]:g}"]
            lines += [f"let {name} = {PARTS[name[4:]]}(S_{name[1]}_{name[2]})" for name in SPARAM_COLUMNS]
            lines += [f"wrdata {stem}_{'hp' if mode else 'lp'}.txt " + " ".join(SPARAM_COLUMNS)]
        return lines + [".endc", ".end"]

    def whole(self):
        lines = self.opening("tulip-drive whole circuit S-parameters")
        lines += [top_subckt()] + self.fixture
        lines += port(1, "rfi_p", "rfi_n", "ct1") + ["Rct1 ct1 0 25"] + balun_port(2)
        lines += self.sparam_control("whole", (1,))
        return Deck("whole", "\n".join(lines) + "\n", ("whole_hp.txt",))

    def imatch(self):
        lines = self.opening("tulip-drive input network S-parameters") + self.supply + [IMATCH]
        lines += ["* the gate bias line, which only the common mode sees", "Rvb vb vss_c 1k"]
        lines += port(1, "rfi_p", "rfi_n", "ct1") + ["Rct1 ct1 0 25"] + port(2, "gp", "gn", "vb")
        lines += self.sparam_control("imatch", (1,))
        return Deck("imatch", "\n".join(lines) + "\n", ("imatch_hp.txt",))

    def predrv_circuit(self):
        # The pre-driver with its bias and the idle limiter, which run without the core's replicas
        return self.supply + [CONTROL, bias(), CASCODE, PREDRV, LIMIT_IDLE]

    def core_circuit(self):
        # The core with its bias; the pre-driver's references sink into vss
        return self.supply + [CONTROL, bias("vss_c", "vss_c"), CASCODE, CORE]

    def predrv(self):
        lines = self.opening("tulip-drive pre-driver S-parameters") + self.predrv_circuit()
        lines += port(1, "gp", "gn", "vb") + port(2, "pdp", "pdn", "ct2") + ["Rct2 ct2 vss_c 1G"]
        lines += self.sparam_control("predrv", (1,))
        return Deck("predrv", "\n".join(lines) + "\n", ("predrv_hp.txt",))

    def core(self):
        lines = self.opening("tulip-drive output stage S-parameters") + self.core_circuit()
        lines += port(1, "pdp", "pdn", "ct1") + ["Rct1 ct1 vss_c 1G"] + port(2, "dp", "dn", "vddh_c")
        lines += self.sparam_control("core", (1, 0))
        return Deck("core", "\n".join(lines) + "\n", ("core_hp.txt", "core_lp.txt"))

    def omatch(self):
        lines = self.opening("tulip-drive output network S-parameters") + self.supply + [OMATCH] + self.output
        lines += port(1, "dp", "dn", "ct1") + ["Rct1 ct1 vss_c 1G"] + balun_port(2)
        lines += self.sparam_control("omatch", (1,))
        return Deck("omatch", "\n".join(lines) + "\n", ("omatch_hp.txt",))

    def sweep_lines(self, plus, minus, centre, freq):
        # Stepped drive, antiphase about the centre net
        amplitude = (
            f"{SWEEP_START_V:g}*pow(10, ({SWEEP_COARSE_DB:g}*min(step(), {SWEEP_COARSE_STEPS})"
            f" + {SWEEP_STEP_DB:g}*max(step() - {SWEEP_COARSE_STEPS}, 0))/20)"
        )
        return [
            f".param freq={freq:g}",
            f".func step() {{min(floor(max(time*freq - {LEAD_CYCLES}, 0)/{STEP_CYCLES}), {SWEEP_STEPS - 1})}}",
            f"Bdp {plus} {centre} V = 0.5*{amplitude}*sin(2*pi*freq*time)",
            f"Bdn {minus} {centre} V = -0.5*{amplitude}*sin(2*pi*freq*time)",
            ".option method=gear reltol=1e-4",
        ]

    def tran_control(self, stem, mode, freq, probes):
        stop = (LEAD_CYCLES + SWEEP_STEPS * STEP_CYCLES) / freq
        step = 1 / (freq * POINTS_PER_CYCLE)
        lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
        if mode != 1:
            lines += [f"alterparam mode={mode}", "reset"]
        lines += [f"tran {step:.9e} {stop:.9e} 0 {step:.9e}"]
        lines += [f"let {name} = {expression}" for name, expression in probes]
        names = " ".join(name for name, _ in probes)
        lines += [f"linearize {names}", f"wrdata {stem}.txt {names}", ".endc", ".end"]
        return lines

    def chain_sweep(self, mode, freq=GAIN_FREQS_HZ[1]):
        # The pre-driver and the core in series, driven at the pre-driver's gates
        # The core's gain depends on the harmonics that the pre-driver leaves on
        # its gates, and the pre-driver's on the core's input under drive, so
        # each curve is read with the other block in place. The limiter sits
        # between them as in the IP, since it shunts the drive at the top of
        # the sweep.
        stem = sweep_stem(mode, freq)
        lines = self.opening("tulip-drive pre-driver and output stage transfer curves")
        lines += self.supply + [CONTROL, bias(), CASCODE, PREDRV, LIMIT, CORE, OMATCH] + self.output + [BALUN_LOAD]
        lines += self.sweep_lines("gp", "gn", "vb", freq)
        lines += [".save v(gp) v(gn) v(pdp) v(pdn) v(out)"]
        probes = (("vin", "v(gp) - v(gn)"), ("vmid", "v(pdp) - v(pdn)"), ("vout", "v(out)"))
        lines += self.tran_control(stem, mode, freq, probes)
        return Deck(stem, "\n".join(lines) + "\n", (f"{stem}.txt",))

    def ac_control(self, stem, probes, tilt):
        # Balanced drive, then with the p side raised by the tilt when tilt is set
        lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
        runs = (("", 0.0), ("_tilt", TILT)) if tilt else (("", 0.0),)
        for index, (suffix, value) in enumerate(runs):
            if index:
                lines += [f"alterparam tilt={value:g}", "reset"]
            lines += [f"ac lin {HALVES_POINTS} {GAIN_FREQS_HZ[0]:g} {GAIN_FREQS_HZ[1]:g}"]
            names = []
            for name, expression in probes:
                lines += [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]
                names += [f"{name}_re", f"{name}_im"]
            lines += [f"wrdata {stem}{suffix}.txt " + " ".join(names)]
        return lines + [".endc", ".end"]

    def ac_drive(self, plus, minus, centre):
        return [
            ".param tilt=0",
            f"Vdp {plus} {centre} dc 0 ac {{0.5*(1 + tilt)}} 0",
            f"Vdn {minus} {centre} dc 0 ac 0.5 180",
        ]

    def imatch_halves(self, load, seed=None):
        # Each gate's voltage with the pre-driver's input as its load
        header, stem = self.variant("imatch_halves", seed)
        lines = self.opening("tulip-drive input network halves", header) + self.supply + [IMATCH]
        lines += ["Rvb vb vss_c 1k", "* the pre-driver's input as a parallel R and C a side"]
        lines += load_lines(load, GAIN_FREQS_HZ[1], ("gp", "gn"))
        lines += [
            ".param tilt=0",
            "Vsp srcp 0 dc 0 ac {1 + tilt} 0",
            "Vsn srcn 0 dc 0 ac 1 180",
            "Rsp srcp rfi_p 50",
            "Rsn srcn rfi_n 50",
        ]
        lines += self.ac_control(stem, (("p", "v(gp)"), ("n", "v(gn)")), seed is None)
        return self.halves_deck(stem, lines, header, seed)

    def predrv_halves(self, load, seed=None):
        header, stem = self.variant("predrv_halves", seed)
        lines = self.opening("tulip-drive pre-driver halves", header) + self.predrv_circuit()
        lines += load_lines(load, GAIN_FREQS_HZ[1]) + self.ac_drive("gp", "gn", "vb")
        lines += self.ac_control(stem, (("p", "v(pdp)"), ("n", "v(pdn)")), seed is None)
        return self.halves_deck(stem, lines, header, seed)

    def core_halves(self, seed=None):
        # Each drain's current into the output network, through a sense source
        header, stem = self.variant("core_halves", seed)
        lines = self.opening("tulip-drive output stage halves", header) + self.core_circuit()
        lines += [OMATCH.replace(" dp dn ", " dpo dno "), "Vip dp dpo 0", "Vin dn dno 0"] + self.output + [BALUN_LOAD]
        lines += self.ac_drive("pdp", "pdn", "vss_c")
        lines += self.ac_control(stem, (("p", "i(Vip)"), ("n", "i(Vin)")), seed is None)
        return self.halves_deck(stem, lines, header, seed)

    def variant(self, stem, seed):
        if seed is None:
            return None, stem
        return f"header_seed{seed}.spice", f"{stem}_seed{seed}"

    def halves_deck(self, stem, lines, header, seed):
        outputs = (f"{stem}.txt",) if seed is not None else (f"{stem}.txt", f"{stem}_tilt.txt")
        extra = {}
        if seed is not None:
            extra[header] = mismatch_header(Path(self.header).read_text(), seed)
        return Deck(stem, "\n".join(lines) + "\n", outputs, extra)


def sweep_stem(mode, freq):
    return f"chain_sweep_{'hp' if mode else 'lp'}_{freq / 1e6:.0f}"


def load_lines(load, freq, nets=("pdp", "pdn")):
    resistance, capacitance = load
    lines = []
    for side, net in zip(("p", "n"), nets):
        lines.append(f"Rload{side} {net} vss_c {resistance:.6g}")
        if capacitance >= 0:
            lines.append(f"Cload{side} {net} vss_c {capacitance:.6g}")
        else:
            inductance = -1 / ((2 * np.pi * freq) ** 2 * capacitance)
            lines.append(f"Lload{side} {net} vss_c {inductance:.6g}")
    return lines


def sweep_amplitudes():
    index = np.arange(SWEEP_STEPS)
    level = SWEEP_COARSE_DB * np.minimum(index, SWEEP_COARSE_STEPS) + SWEEP_STEP_DB * np.maximum(index - SWEEP_COARSE_STEPS, 0)
    return SWEEP_START_V * 10 ** (level / 20)


# Runs

def prepare(folder):
    # Copy the kit's ngspice start-up file beside the decks
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise BlockError(f"{kit} is missing; is PDK_ROOT set?")
    shutil.copy(kit, Path(folder) / ".spiceinit")


def run_deck(folder, deck):
    folder = Path(folder)
    for name, text in deck.extra.items():
        (folder / name).write_text(text)
    for name in deck.outputs:
        (folder / name).unlink(missing_ok=True)
    path = folder / f"{deck.name}.sp"
    path.write_text(deck.text)
    log = folder / f"{deck.name}.log"
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    fatal = FATAL.search(text)
    if result.returncode != 0 or fatal:
        reason = fatal.group(0).strip() if fatal else f"exit status {result.returncode}"
        raise BlockError(f"{deck.name}: ngspice failed ({reason}), see {log.name}")
    missing = [name for name in deck.outputs if not (folder / name).is_file()]
    if missing:
        raise BlockError(f"{deck.name}: ngspice wrote no {', '.join(missing)}")
    return deck.name


class Runner:
    """Runs decks in one folder on at most two ngspice processes"""

    def __init__(self, folder, jobs=2, report=print):
        self.folder = Path(folder)
        self.pool = ThreadPoolExecutor(max_workers=jobs)
        self.report = report

    def submit(self, decks):
        return [self.pool.submit(run_deck, self.folder, deck) for deck in decks]

    def wait(self, futures):
        # Wait for every run, then fail with each broken one
        errors = []
        for future in futures:
            try:
                self.report(f"ran {future.result()}")
            except BlockError as error:
                errors.append(str(error))
        if errors:
            raise BlockError("; ".join(errors))

    def run(self, decks):
        self.wait(self.submit(decks))

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


# Results

def read_table(path, scale, columns):
    # Return (scale column, {name: column}) of a wrdata file, and fail on anything garbled
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path.name} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise BlockError(f"{path.name} holds fewer than two rows")
    header = lines[0].split()
    if header[0] != scale:
        raise BlockError(f"{path.name}: first column is {header[0]!r}, not {scale!r}")
    absent = [name for name in columns if name not in header]
    if absent:
        raise BlockError(f"{path.name} lacks {', '.join(absent)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header) or not all(NUMBER.fullmatch(token) for token in fields):
            raise BlockError(f"{path.name} line {number} is garbled")
        rows.append([float(token) for token in fields])
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path.name} holds a value that is not finite")
    axis = table[:, 0]
    if not np.all(np.diff(axis) > 0):
        raise BlockError(f"{path.name}: {scale} does not rise")
    return axis, {name: table[:, header.index(name)] for name in columns}


def read_sparams(path):
    freq, table = read_table(path, "frequency", SPARAM_COLUMNS)
    s = np.empty((len(freq), 2, 2), dtype=complex)
    for row in (1, 2):
        for col in (1, 2):
            s[:, row - 1, col - 1] = table[f"s{row}{col}_re"] + 1j * table[f"s{row}{col}_im"]
    if len(freq) != BAND_POINTS or abs(freq[0] - BAND_HZ[0]) > 1 or abs(freq[-1] - BAND_HZ[1]) > 1:
        raise BlockError(f"{Path(path).name} does not span the band in {BAND_POINTS} points")
    return freq, s


def read_halves(path):
    # Return {frequency: p over n} of a halves run
    freq, table = read_table(path, "frequency", ("p_re", "p_im", "n_re", "n_im"))
    ratios = {}
    for wanted in GAIN_FREQS_HZ:
        k = int(np.argmin(np.abs(freq - wanted)))
        if abs(freq[k] - wanted) > 1:
            raise BlockError(f"{Path(path).name} holds no point at {wanted / 1e6:g} MHz")
        p = complex(table["p_re"][k], table["p_im"][k])
        n = complex(table["n_re"][k], table["n_im"][k])
        if not (abs(p) > 0 and abs(n) > 0):
            raise BlockError(f"{Path(path).name}: a half carries nothing")
        ratios[wanted] = p / n
    return ratios


def read_sweep(path, freq=GAIN_FREQS_HZ[1], columns=SWEEP_COLUMNS):
    # Return {column: phasor of every step} of a transfer-curve run
    time, table = read_table(path, "time", columns)
    step = 1 / (freq * POINTS_PER_CYCLE)
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise BlockError(f"{Path(path).name}: the time step is not uniform")
    stop = (LEAD_CYCLES + SWEEP_STEPS * STEP_CYCLES) / freq
    if abs(time[-1] - stop) > step / 2:
        raise BlockError(f"{Path(path).name} ends at {time[-1]:.6e} s, not {stop:.6e} s")
    phasors = {name: [] for name in columns}
    for k in range(SWEEP_STEPS):
        last = round((LEAD_CYCLES + (k + 1) * STEP_CYCLES) * POINTS_PER_CYCLE)
        first = last - WINDOW_CYCLES * POINTS_PER_CYCLE
        turn = np.exp(-2j * np.pi * freq * time[first:last])
        for name in columns:
            phasors[name].append(2 * np.mean(table[name][first:last] * turn))
    phasors = {name: np.array(values) for name, values in phasors.items()}
    if not all(np.all(np.abs(values) > 0) for values in phasors.values()):
        raise BlockError(f"{Path(path).name}: a step has no fundamental")
    return phasors
