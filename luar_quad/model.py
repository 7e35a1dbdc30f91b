"""Model bench: Verilog-A model parameters from block runs, and the model against the transistors."""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from multiprocessing import Pool

import numpy as np

from . import measure
from .bench import ROOT, BenchError, deck, environment_file, simulate
from .run import folder

LEVELS = ROOT / "spice" / "luar_quad.spice"
COIL = ROOT / "spice" / "lq_inductor.spice"
CS_COIL = ROOT / "spice" / "lq_cs_inductor.spice"

# OPERATING POINT OF THE COMPARISON
BAND_CODE = 4
TRIM_CODE = 8
TUNE = 0.9
TUNES = (0.2, 0.9, 1.6)

# BLOCK RUNS
# Each block is driven differentially about vdd through 1 ohm on each side, one instance for
# each amplitude, so no instance has to settle from one amplitude to the next. The varactor
# gates settle in about 20 ns, so the fundamentals are taken over the last 10 ns of 30.
AMPLITUDES = (0.6, 1.0, 1.4)     # V, differential, passive blocks
ACTIVE_AMPLITUDES = (0.6, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4)   # the coupling falls steeply above 0.9 V
OFFSET_DEG = 8.0                 # extra lag of the Q drive in the coupling sets
DRIVE_R = 1.0
BLOCK_STOP_NS = 30.0
BLOCK_WINDOW_NS = 10.0
FIRST_GUESS_HZ = 2.44e9

# WHOLE-CIRCUIT AND MODEL RUNS
RUN_STOP = "105n"
FREQUENCY_WINDOW_NS = 20.0
MODEL_STOP_NS = 300.0


# HAND-WRITTEN LEVELS

def _value(text):
    """SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"cannot read the value '{text}'")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, None: 1.0}
    return float(match[1]) * scale[match[2]]


def _elements(path, kind):
    """{name: (nodes, value)} of the two-terminal elements of one letter in a netlist."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0].lower() == kind:
            found[fields[0].lower()] = (fields[1:3], _value(fields[3]))
    return found


@dataclass
class Levels:
    coil: float          # H across the tank
    coil_r: float        # ohm across the tank
    tank_wire: float     # F on each tank node
    wires: dict          # other wire loads of the core, node: F


def levels():
    inductors = _elements(COIL, "l")
    resistors = _elements(COIL, "r")
    if len(inductors) != 2 or len(resistors) != 2:
        raise BenchError(f"{COIL}: expected two coil halves and two loss resistors")
    wires = {nodes[0]: value for nodes, value in _elements(LEVELS, "c").values() if nodes[1] == "vss"}
    tank = {wires.get(node) for node in ("tank_ip", "tank_in", "tank_qp", "tank_qn")}
    if len(tank) != 1 or None in tank:
        raise BenchError(f"{LEVELS}: the four tank nodes must carry one and the same wire load")
    return Levels(sum(value for _, value in inductors.values()), sum(value for _, value in resistors.values()),
                  tank.pop(), {node: value for node, value in wires.items() if not node.startswith("tank_")})


def resonators(tag):
    """The common-source coils and bypass units of luar_quad.spice, renamed for one driven set."""
    lines = []
    for line in LEVELS.read_text().splitlines():
        fields = line.split()
        if not fields or not re.match(r"(?i)xcs[lb]_[iq]\w*$", fields[0]):
            continue
        nodes = [("0" if node == "vss" else f"{node}{tag}") for node in fields[1:3]]
        rest = ["0" if field == "vss" else field for field in fields[3:]]
        lines.append(" ".join([fields[0] + tag, *nodes, *rest]))
    if not any(line.lower().startswith("xcsl_i") for line in lines):
        raise BenchError(f"{LEVELS}: no common-source coil (xcsl_i) found")
    return lines


# FUNDAMENTALS

def fundamental(time, signal, frequency, window_ns):
    """Complex amplitude of the fundamental over the whole cycles of the window before the end."""
    cycles = math.floor(window_ns * 1e-9 * frequency)
    if cycles < 4:
        raise BenchError(f"the window of {window_ns} ns holds fewer than four cycles")
    stop = time[-1]
    start = stop - cycles / frequency
    if start < time[0]:
        raise BenchError("the run holds less than the fundamental window")
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    values = np.interp(grid, time, signal)
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


# BLOCK DECKS

def _drive(tag, plus, minus, amplitude, lag_deg, frequency, lines):
    """Differential sine about vdd through DRIVE_R on each side, ramped in over 2 ns."""
    phase = f"2*pi*{frequency:.9g}*time - {math.radians(lag_deg):.9g}"
    half = amplitude / 2
    lines += [f"bd{tag}p d{tag}p 0 v = vdd + {half:.6g}*min(time/2n, 1)*sin({phase})",
              f"bd{tag}n d{tag}n 0 v = vdd - {half:.6g}*min(time/2n, 1)*sin({phase})",
              f"rd{tag}p d{tag}p {plus} {DRIVE_R}",
              f"rd{tag}n d{tag}n {minus} {DRIVE_R}"]
    return [f"v_{tag} = v({plus}) - v({minus})",
            f"i_{tag} = ((v(d{tag}p) - v({plus})) - (v(d{tag}n) - v({minus}))) / {2 * DRIVE_R}"]


def _bias(tag, lines, wires):
    vdd = os.environ.get("SIGNOFF_VDD", "1.8")
    lines += [f"vref{tag} ref{tag} 0 {vdd}",
              f"iref{tag} ref{tag} iref{tag} 100u",
              f"xbias{tag} iref{tag} en bias_t{tag} bias_c{tag} bias_v{tag} vdd 0 lq_bias"]
    for node in ("bias_t", "bias_c", "bias_v"):
        if node in wires:
            lines.append(f"cw_{node}{tag} {node}{tag} 0 {wires[node]:.6g}")


def passive_blocks():
    """(name, kind, code, tune, amplitude) of every driven passive block."""
    blocks = []
    for amplitude in AMPLITUDES:
        for tune in TUNES:
            blocks.append((f"bank0_{tune}", "bank", 0, tune, amplitude))
        blocks.append((f"bank1_{TUNE}", "bank", 1, TUNE, amplitude))
        blocks.append(("trim0", "trim", 0, None, amplitude))
        blocks.append(("trim15", "trim", 15, None, amplitude))
        blocks.append(("buffers", "buffers", None, None, amplitude))
    return blocks


def passive_deck(frequency, levels_):
    vdd = os.environ.get("SIGNOFF_VDD", "1.8")
    lines = [f"vsup vdd 0 {vdd}", f"ven en 0 {vdd}"]
    _bias("", lines, levels_.wires)
    saves = []
    for number, (name, kind, code, tune, amplitude) in enumerate(passive_blocks()):
        tag = f"{number}"
        plus, minus = f"tp{tag}", f"tn{tag}"
        if kind == "bank":
            bits = [vdd if code >> bit & 1 else "0" for bit in (2, 1, 0)]
            lines += [f"vtune{tag} tune_src{tag} 0 {tune}", f"rtune{tag} tune_src{tag} tune{tag} 1k",
                      f"xbank{tag} {plus} {minus} tune{tag} b2_{tag} b1_{tag} b0_{tag} bias_v vdd 0 lq_bank"]
            lines += [f"vb{bit}_{tag} b{bit}_{tag} 0 {level}" for bit, level in zip((2, 1, 0), bits)]
            if "tune" in levels_.wires:
                lines.append(f"cw_tune{tag} tune{tag} 0 {levels_.wires['tune']:.6g}")
        elif kind == "trim":
            level = vdd if code else "0"
            lines += [f"vt_{tag} t_{tag} 0 {level}",
                      f"xtrim{tag} {plus} {minus} t_{tag} t_{tag} t_{tag} t_{tag} bias_v vdd 0 lq_trim"]
        else:
            # each tank node drives the buffer of the opposite output, loaded by a mixer gate
            lines += [f"xbufp{tag} {minus} outp{tag} vdd 0 lq_buffer",
                      f"xbufn{tag} {plus} outn{tag} vdd 0 lq_buffer",
                      f"xloadp{tag} outp{tag} 0 sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3 MF=1",
                      f"xloadn{tag} outn{tag} 0 sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3 MF=1"]
        saves += _drive(tag, plus, minus, amplitude, 0.0, frequency, lines)
    return lines, saves


def active_sets():
    """(amplitude, extra Q lag) of each driven pair of cores."""
    return [(amplitude, offset) for offset in (0.0, OFFSET_DEG) for amplitude in ACTIVE_AMPLITUDES]


def active_deck(frequency, levels_):
    vdd = os.environ.get("SIGNOFF_VDD", "1.8")
    lines = [f"vsup vdd 0 {vdd}", f"ven en 0 {vdd}"]
    saves = []
    for number, (amplitude, offset) in enumerate(active_sets()):
        tag = f"{number}"
        _bias(tag, lines, levels_.wires)
        lines += [f"xpairi{tag} tip{tag} tin{tag} cs_i{tag} vdd 0 lq_pair",
                  f"xpairq{tag} tqp{tag} tqn{tag} cs_q{tag} vdd 0 lq_pair",
                  f"xcouple{tag} cs_i{tag} cs_q{tag} bias_c{tag} bias_v{tag} vdd 0 lq_couple",
                  f"xtails{tag} cs_i{tag} cs_q{tag} bias_t{tag} vdd 0 lq_tails"]
        lines += resonators(tag)
        for node in ("cs_i", "cs_q"):
            if node in levels_.wires:
                lines.append(f"cw_{node}{tag} {node}{tag} 0 {levels_.wires[node]:.6g}")
        saves += _drive(f"i{tag}", f"tip{tag}", f"tin{tag}", amplitude, 0.0, frequency, lines)
        saves += _drive(f"q{tag}", f"tqp{tag}", f"tqn{tag}", amplitude, 90.0 + offset, frequency, lines)
    return lines, saves


def block_deck(lines, saves):
    header = environment_file("SIGNOFF_HEADER").read_text()
    netlist = environment_file("SIGNOFF_NETLIST").read_text()
    vdd = os.environ.get("SIGNOFF_VDD", "1.8")
    names = [save.split(" = ")[0] for save in saves]
    control = [".control", f"tran 5p {BLOCK_STOP_NS}n {BLOCK_STOP_NS - BLOCK_WINDOW_NS - 1}n 5p"]
    control += [f"let {save}" for save in saves]
    control += ["set wr_singlescale", "set wr_vecnames", f"wrdata blocks.dat {' '.join(names)}", ".endc"]
    return "\n".join(["* LUAR-QUAD block runs for the model", header, netlist, CS_COIL.read_text(), f".param vdd={vdd}",
                      *lines, *control, ".end", ""])


def admittances(path, frequency):
    """{tag: (amplitude, complex admittance)} of every driven port of a block run."""
    waves = measure.read_wrdata(path)
    found = {}
    for name in waves.names[1:]:
        if not name.startswith("v_"):
            continue
        tag = name[2:]
        voltage = fundamental(waves.time, waves[name], frequency, BLOCK_WINDOW_NS)
        current = fundamental(waves.time, waves[f"i_{tag}"], frequency, BLOCK_WINDOW_NS)
        found[tag] = (abs(voltage), voltage, current)
    return found


# FITS

@dataclass
class Part:
    """Charge q(v) = c1 v + c3 v^3 + c5 v^5 and loss i(v) = g1 v + g3 v^3 of one tank part."""
    c1: float = 0.0
    c3: float = 0.0
    c5: float = 0.0
    g1: float = 0.0
    g3: float = 0.0

    def __add__(self, other):
        return Part(*(a + b for a, b in zip(self.values(), other.values())))

    def __sub__(self, other):
        return Part(*(a - b for a, b in zip(self.values(), other.values())))

    def scaled(self, factor):
        return Part(*(factor * value for value in self.values()))

    def values(self):
        return (self.c1, self.c3, self.c5, self.g1, self.g3)

    def capacitance(self, amplitude):
        """Describing-function capacitance at a differential amplitude."""
        return self.c1 + 0.75 * self.c3 * amplitude ** 2 + 0.625 * self.c5 * amplitude ** 4


def fit_part(points, frequency):
    """Part whose describing function meets the block's admittance at each amplitude.
    points: [(amplitude, admittance)]; three amplitudes set the charge exactly."""
    omega = 2 * math.pi * frequency
    amplitudes = np.array([amplitude for amplitude, _ in points])
    admittance = np.array([value for _, value in points])
    charge = np.column_stack([np.ones_like(amplitudes), 0.75 * amplitudes ** 2, 0.625 * amplitudes ** 4])
    loss = np.column_stack([np.ones_like(amplitudes), 0.75 * amplitudes ** 2])
    c1, c3, c5 = np.linalg.lstsq(charge, admittance.imag / omega, rcond=None)[0]
    g1, g3 = np.linalg.lstsq(loss, admittance.real, rcond=None)[0]
    return Part(c1, c3, c5, g1, g3)


def _harmonic(samples):
    """Fundamental phasor of samples over one period of the phase grid."""
    theta = np.linspace(0, 2 * np.pi, len(samples), endpoint=False)
    return 2 * np.mean(samples * np.exp(-1j * theta))


@dataclass
class Active:
    limit: float
    knee: float
    couple_in: tuple       # gains on the squared difference, times a^0, a^2 and a^4
    couple_quad: tuple     # gains on its slope, likewise
    pair: Part
    residual: float


COUPLING_POWERS = (0, 1, 2)


def _active_columns(own, other, knee):
    """Fundamental phasors, per unknown, of one core's pair, tail and coupling current, as
    ([limit, pair c1, c3, c5 (still to be times j w), pair g1, g3], coupling columns). own and
    other are the complex tank voltages. The coupling columns are limit couple_in and limit
    couple_quad times a^0, a^2 and a^4."""
    theta = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    v_own = np.real(own * np.exp(1j * theta))
    v_other = np.real(other * np.exp(1j * theta))
    square = v_own ** 2 - v_other ** 2
    # d/dt over 2 w0 is half the derivative in phase
    slope = v_own * np.real(1j * own * np.exp(1j * theta)) - v_other * np.real(1j * other * np.exp(1j * theta))
    current = -np.tanh(v_own / knee)
    level = abs(own) ** 2
    own_terms = [_harmonic(current), _harmonic(v_own), _harmonic(v_own ** 3), _harmonic(v_own ** 5),
                 _harmonic(v_own), _harmonic(v_own ** 3)]
    coupling = [_harmonic(current * signal * level ** power) for signal in (square, slope) for power in COUPLING_POWERS]
    return own_terms, coupling


def fit_active(records, frequency, knees=None):
    """Limited negative conductance, coupling and pair charge that meet the driven pairs.

    records: [(amplitude, offset, v_i, i_i, v_q, i_q)], the complex fundamentals of each driven
    set. The coupling moves the currents by little more than the pair's own fit misses by, so
    it is fitted first, to the change of each core's admittance from the quadrature set to the
    offset set at the same amplitude, where the pair's own terms cancel. The rest is then fitted
    to every set with the coupling held.
    """
    omega = 2 * math.pi * frequency
    knees = np.geomspace(0.01, 1.0, 81) if knees is None else knees
    quadrature = {amplitude: record for amplitude, offset, *record in records if offset == 0}
    best = None
    for knee in knees:
        # coupling from the change of admittance, in each core's own frame
        rows, targets = [], []
        for amplitude, offset, v_i, i_i, v_q, i_q in records:
            if offset == 0:
                continue
            base = quadrature[amplitude]
            for own, other, current, own0, other0, current0 in ((v_i, v_q, i_i, base[0], base[2], base[1]),
                                                                 (v_q, v_i, i_q, base[2], base[0], base[3])):
                _, columns = _active_columns(own, other, knee)
                _, columns0 = _active_columns(own0, other0, knee)
                change = [(column / own - column0 / own0) * abs(own) for column, column0 in zip(columns, columns0)]
                rows += [[value.real for value in change], [value.imag for value in change]]
                measured = (current / own - current0 / own0) * abs(own)
                targets += [measured.real, measured.imag]
        coupling = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)[0]

        # pair and tail with the coupling held
        rows, targets = [], []
        for _, _, v_i, i_i, v_q, i_q in records:
            for own, other, current in ((v_i, v_q, i_i), (v_q, v_i, i_q)):
                own_terms, columns = _active_columns(own, other, knee)
                held = sum(value * column for value, column in zip(coupling, columns))
                free = [own_terms[0], *(1j * omega * column for column in own_terms[1:4]), *own_terms[4:6]]
                rows += [[column.real for column in free], [column.imag for column in free]]
                targets += [(current - held).real, (current - held).imag]
        matrix, target = np.array(rows), np.array(targets)
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        residual = float(np.sqrt(np.mean((matrix @ solution - target) ** 2)))
        if best is None or residual < best.residual:
            limit, c1, c3, c5, g1, g3 = solution
            gains = [value / limit for value in coupling]
            count = len(COUPLING_POWERS)
            best = Active(limit, knee, tuple(gains[:count]), tuple(gains[count:]), Part(c1, c3, c5, g1, g3), residual)
    return best


# MODEL PARAMETERS

@dataclass
class Parameters:
    frequency: float                 # of the block runs' drive
    levels: Levels
    banks: dict                      # tune: Part of the bank at code 0
    band_step: Part
    trim_low: Part
    trim_unit: Part
    buffers: Part
    active: Active

    def fixed_part(self, tune):
        wire = Part(c1=self.levels.tank_wire / 2)
        return self.banks[tune] + self.trim_low + self.buffers + self.active.pair + wire

    def card(self, tune=TUNE, band=BAND_CODE, trim=TRIM_CODE, mismatch=0.0):
        fixed, step, unit = self.fixed_part(tune), self.band_step, self.trim_unit
        values = {
            "band": band, "trim": trim, "trim_fixed": TRIM_CODE, "mismatch": mismatch,
            "coil": self.levels.coil, "coil_r": self.levels.coil_r,
            "fixed_c1": fixed.c1, "fixed_c3": fixed.c3, "fixed_c5": fixed.c5,
            "band_c1": step.c1, "band_c3": step.c3, "band_c5": step.c5,
            "unit_c1": unit.c1, "unit_c3": unit.c3, "unit_c5": unit.c5,
            "swing_fit": max(AMPLITUDES),
            "fixed_g1": fixed.g1, "fixed_g3": fixed.g3, "band_g1": step.g1, "unit_g1": unit.g1,
            "limit": self.active.limit, "knee": self.active.knee,
            "couple_in": self.active.couple_in[0], "couple_in2": self.active.couple_in[1],
            "couple_in4": self.active.couple_in[2], "couple_quad": self.active.couple_quad[0],
            "couple_quad2": self.active.couple_quad[1], "couple_quad4": self.active.couple_quad[2],
            "w0": 2 * math.pi * self.frequency,
        }
        return " ".join(f"{name}={value:.9g}" if isinstance(value, float) else f"{name}={value}"
                        for name, value in values.items())

    def describing_frequency(self, amplitude, tune=TUNE, band=BAND_CODE, trim=TRIM_CODE):
        """LC frequency of the I tank at one amplitude, with the coil's series loss."""
        part = self.fixed_part(tune) + self.band_step.scaled(band) + self.trim_unit.scaled(trim)
        coil, loss = self.levels.coil, self.levels.coil_r
        return math.sqrt(1 / (coil * part.capacitance(amplitude)) - (loss / coil) ** 2) / (2 * math.pi)


def block_parameters(where, frequency):
    """Run the passive and active block decks at one drive frequency and fit the model."""
    levels_ = levels()
    lines, saves = passive_deck(frequency, levels_)
    simulate(block_deck(lines, saves), where / "passive", "passive")
    found = admittances(where / "passive" / "blocks.dat", frequency)
    points = {}
    for number, (name, *_, amplitude) in enumerate(passive_blocks()):
        amplitude_, voltage, current = found[str(number)]
        points.setdefault(name, []).append((amplitude_, current / voltage))
    parts = {name: fit_part(values, frequency) for name, values in points.items()}

    lines, saves = active_deck(frequency, levels_)
    simulate(block_deck(lines, saves), where / "active", "active")
    found = admittances(where / "active" / "blocks.dat", frequency)
    records = []
    for number, (amplitude, offset) in enumerate(active_sets()):
        _, v_i, i_i = found[f"i{number}"]
        _, v_q, i_q = found[f"q{number}"]
        records.append((amplitude, offset, v_i, i_i, v_q, i_q))
    active = fit_active(records, frequency)

    return Parameters(frequency, levels_, {tune: parts[f"bank0_{tune}"] for tune in TUNES},
                      parts[f"bank1_{TUNE}"] - parts[f"bank0_{TUNE}"], parts["trim0"],
                      (parts["trim15"] - parts["trim0"]).scaled(1 / 15), parts["buffers"], active)


# MODEL RUN

def model_deck(card, stop_ns=MODEL_STOP_NS):
    """The model with its centre taps on vdd, started by two current kicks a quarter period apart
    so that it leaves the in-phase point at once."""
    vdd = os.environ.get("SIGNOFF_VDD", "1.8")
    return "\n".join([
        "* LUAR-QUAD Verilog-A model run",
        f"vct ct 0 {vdd}",
        "nvco ip in qp qn ct lq_model",
        f".model lq_model luar_quad_model {card}",
        "ikick_i 0 ip pwl(0 0 50p 1m 100p 0)",
        "ikick_q 0 qp pwl(100p 0 150p 1m 200p 0)",
        ".control",
        f"tran 2p {stop_ns:g}n 0 2p",
        "let tank_i = v(ip, in)",
        "let tank_q = v(qp, qn)",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata model.dat tank_i tank_q",
        ".endc", ".end", ""])


@dataclass
class ModelResult:
    frequency: float
    swing: float
    error_deg: float
    sequence: int


def model_run(card, where, name, stop_ns=MODEL_STOP_NS):
    simulate(model_deck(card, stop_ns), where / name, "model")
    waves = measure.read_wrdata(where / name / "model.dat")
    time, tank_i, tank_q = waves.time, waves["tank_i"], waves["tank_q"]
    start = time[-1] - FREQUENCY_WINDOW_NS * 1e-9
    error, sequence = measure.settled_error(time, tank_i, tank_q, start=start)
    return ModelResult(measure.frequency(time, tank_i, start), measure.swing(time, tank_i, start), error, sequence)


# TRANSISTOR RUN

def transistor_run(where):
    """Frequency and tank swing of the macro over the last 20 ns of a 100 ns run from enable."""
    simulate(deck({"band_code": BAND_CODE, "trim_code": TRIM_CODE, "tune_a": TUNE, "tune_b": TUNE,
                   "tune_c": TUNE, "t_stop": RUN_STOP}), where / "macro", "macro")
    waves = measure.read_wrdata(where / "macro" / "qvco.dat")
    time = waves.time
    tank_i, _, _, _ = measure.macro_signals(waves)
    start = time[-1] - FREQUENCY_WINDOW_NS * 1e-9
    return measure.frequency(time, tank_i, start), measure.swing(time, tank_i, start)


# BENCH

def bench(args):
    where = folder()
    parameters = block_parameters(where, FIRST_GUESS_HZ)
    model = model_run(parameters.card(), where, "model")
    frequency, swing = transistor_run(where)
    active = parameters.active
    print(f"limit_ma = {active.limit * 1e3:.6g}")
    print(f"knee_v = {active.knee:.6g}")
    print(f"couple_in = {active.couple_in[0]:.6g}")
    print(f"couple_quad = {active.couple_quad[0]:.6g}")
    print(f"band_step_ff = {parameters.band_step.c1 * 1e15:.6g}")
    print(f"trim_unit_ff = {parameters.trim_unit.c1 * 1e15:.6g}")
    print(f"model_swing_v = {model.swing:.6g}")
    print(f"transistor_swing_v = {swing:.6g}")
    print(f"model_error_deg = {model.error_deg:.6g}")
    print(f"freq_model_ghz = {model.frequency * 1e-9:.6g}")
    print(f"freq_transistor_ghz = {frequency * 1e-9:.6g}")
    print(f"freq_error_pct = {abs(model.frequency / frequency - 1) * 100:.6g}")


# RECORDS
# Long sweeps of the model at one corner, for the datasheet: frequency against tune for every
# band code, e against trim code at each tune, and e against a Q tank mismatch, untrimmed and
# at the trim code that the model's own search picks.

RECORD_MISMATCH_PCT = tuple(round(0.1 * step, 1) for step in range(-5, 6))
RECORD_WORKERS = 3
IN_PHASE_DEG = 45.0      # a larger |e| is the in-phase or antiphase mode


def _record_run(job):
    name, card = job
    try:
        result = model_run(card, folder() / "records", name)
    except (BenchError, measure.MeasureError) as error:
        return name, {"failed": str(error)}
    found = {"frequency_ghz": result.frequency * 1e-9, "swing_v": result.swing,
             "error_deg": result.error_deg, "sequence": result.sequence}
    if abs(result.error_deg) > IN_PHASE_DEG:
        found["failed"] = f"settled {90 - abs(result.error_deg):.1f} deg from in phase, not in quadrature"
    return name, found


def search_code(error):
    """Trim code of smallest |e|: successive approximation on the sign of e(code), which rises
    with the code, then the code found and its two neighbours. Returns (code, e, codes run)."""
    seen = {}

    def run(code):
        if code not in seen:
            seen[code] = error(code)
        return seen[code]

    code = 0
    for bit in (8, 4, 2, 1):
        if run(code + bit) <= 0:
            code += bit
    for neighbour in (code - 1, code, code + 1):
        if 0 <= neighbour <= 15:
            run(neighbour)
    best = min(seen, key=lambda candidate: abs(seen[candidate]))
    return best, seen[best], sorted(seen)


def _trimmed(parameters, mismatch):
    def error(code):
        return model_run(parameters.card(trim=code, mismatch=mismatch), folder() / "records",
                         f"search_{mismatch:+.4f}_{code}").error_deg

    code, value, _ = search_code(error)
    return code, value


def _search_job(job):
    parameters, mismatch = job
    try:
        code, error = _trimmed(parameters, mismatch)
    except (BenchError, measure.MeasureError) as problem:
        return mismatch, {"failed": str(problem)}
    return mismatch, {"trim": code, "error_deg": error}


def records(args):
    where = folder()
    parameters = block_parameters(where, FIRST_GUESS_HZ)
    jobs = [(f"band_{band}_{tune}", parameters.card(tune=tune, band=band)) for band in range(8) for tune in TUNES]
    jobs += [(f"trim_{code}_{tune}", parameters.card(tune=tune, trim=code)) for code in range(16) for tune in TUNES]
    jobs += [(f"mismatch_{pct:+.1f}", parameters.card(mismatch=pct / 100)) for pct in RECORD_MISMATCH_PCT]
    with Pool(RECORD_WORKERS) as pool:
        runs = dict(pool.map(_record_run, jobs))
        searched = dict(pool.map(_search_job, [(parameters, pct / 100) for pct in RECORD_MISMATCH_PCT]))

    summary = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "card": parameters.card(),
        "tune_curve": {str(band): [[tune, runs[f"band_{band}_{tune}"]] for tune in TUNES] for band in range(8)},
        "trim_curve": {str(tune): [[code, runs[f"trim_{code}_{tune}"]] for code in range(16)] for tune in TUNES},
        "mismatch": [[pct, runs[f"mismatch_{pct:+.1f}"], searched[pct / 100]] for pct in RECORD_MISMATCH_PCT],
    }
    (where / "model.json").write_text(json.dumps(summary, indent=1) + "\n")
    failed = [name for name, run in runs.items() if "failed" in run]
    failed += [f"search at {mismatch * 100:+.1f}%" for mismatch, run in searched.items() if "failed" in run]
    for band in range(8):
        values = [runs[f"band_{band}_{tune}"].get("frequency_ghz", float("nan")) for tune in TUNES]
        print(f"band {band}: " + "  ".join(f"{tune} V {value:.4f} GHz" for tune, value in zip(TUNES, values)))
    for tune in TUNES:
        values = [runs[f"trim_{code}_{tune}"].get("error_deg", float("nan")) for code in range(16)]
        print(f"e at {tune} V, codes 0 to 15: " + " ".join(f"{value:+.2f}" for value in values))
    for pct in RECORD_MISMATCH_PCT:
        untrimmed, trimmed = runs[f"mismatch_{pct:+.1f}"], searched[pct / 100]
        print(f"mismatch {pct:+.1f}%: e {untrimmed.get('error_deg', float('nan')):+.2f} deg at code 8, "
              f"{trimmed.get('error_deg', float('nan')):+.2f} deg at code {trimmed.get('trim', '-')}")
    print(f"model_runs = {len(runs)}")
    print(f"model_searches = {len(searched)}")
    print(f"model_failures = {len(failed)}")
    if failed:
        print("failed: " + ", ".join(failed), file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luar_quad.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="model parameters from block runs, and the model against the transistors")
    commands.add_parser("records", help="long sweeps of the model for the datasheet")
    args = parser.parse_args(argv)
    try:
        {"bench": bench, "records": records}[args.command](args)
    except (BenchError, measure.MeasureError, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
