import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .bench import ROOT
from .merge import parse

DECK = ROOT / "benches" / "cs_node.sp"
LEVELS = ROOT / "spice" / "luar_quad.spice"
MERGED = ROOT / "build" / "merged"
BIAS = ROOT / "build" / "xschem" / "lq_bias.spice"
RUNS = ROOT / "build" / "records" / "cs_node"

# DRIVE AND ANALYSIS
FREQUENCY = 2.43e9                   # mid-band of the qvco bench at tt
AMPLITUDES = (0.6, 0.9, 1.1, 1.3)    # V, differential peak
AC_FREQUENCY = 4.88e9
STOP_NS = 50.0
WINDOW_NS = 10.0
HARMONICS = 6
SETTLED = 0.02                       # largest change of a 2f0 phasor between the last two windows

# The AC runs take a device off cs through this inductor, a short at the operating point and
# about 3e13 ohm at 2f0, so every other device keeps its bias.
DECOUPLING = "1k"

# I CORE'S CS NODE IN EACH CELL
PORTS = {"lq_pair": "cs", "lq_couple": "cs_i", "lq_tails": "cs_i", "luar_quad": "cs_i"}
BLOCKS = {"lq_pair": "pair", "lq_couple": "coupling pair", "lq_tails": "tails", "luar_quad": "macro"}
PROBED = ("lq_couple", "lq_tails")

# WIRING GROUPS
# Each wiring capacitor on cs belongs to the first group that names its other node, or else
# to the cell's last group.
WIRING = {
    "lq_pair": [("p-well to deep n-well", ("vdd",)), ("drain-to-cs strips", ("tank_p", "tank_n")),
                ("other wiring", None)],
    "lq_couple": [("MIM plate fringe", ("gate_i",)), ("cascode drain wiring", None)],
    "lq_tails": [("cascode drain wiring", None)],
    "luar_quad": [("wire load", None)],
}

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


class CsNodeError(Exception):
    pass


# FOURIER FIT

@dataclass
class Harmonics:
    dc: float
    phasors: np.ndarray        # peak phasor of harmonic k at index k - 1
    cycles: int

    def __getitem__(self, order):
        return self.phasors[order - 1]


def fit(time, signal, frequency, start, stop, count=HARMONICS):
    """Least-squares fit of dc + sum Re(X_k exp(j k w t)) over the whole cycles of
    [start, stop] that end at stop. Samples are weighted by the time they stand for, so
    uneven steps weigh as a transient run spaces them."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise CsNodeError("time and signal differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise CsNodeError("the signal holds a value that is not a finite number")
    cycles = math.floor((stop - start) * frequency + 1e-9)
    if cycles < 4:
        raise CsNodeError(f"the window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns holds fewer than four cycles")
    begin = stop - cycles / frequency
    if time[0] > begin or time[-1] < stop * (1 - 1e-12):
        raise CsNodeError(f"the run covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                          f"not the window from {begin * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (time >= begin) & (time <= stop)
    t, y = time[inside], signal[inside]
    if len(t) < 8 * count * cycles:
        raise CsNodeError(f"{len(t)} samples in {cycles} cycles are too few for {count} harmonics")

    edges = np.concatenate(([begin], (t[1:] + t[:-1]) / 2, [stop]))
    weight = np.sqrt(np.diff(edges))
    angle = 2 * np.pi * frequency * t
    columns = [np.ones_like(t)]
    for order in range(1, count + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    matrix = np.column_stack(columns)
    solution = np.linalg.lstsq(matrix * weight[:, None], y * weight, rcond=None)[0]
    phasors = solution[1::2] - 1j * solution[2::2]
    return Harmonics(float(solution[0]), phasors, cycles)


def reference(tank):
    """Unit 2f0 phasor of the square of a tank voltage whose fundamental is tank. It peaks at
    both tank peaks, as the cs node of an ideal pair does."""
    if abs(tank) == 0:
        raise CsNodeError("the tank has no fundamental")
    return (tank / abs(tank)) ** 2


def phase_deg(value, against):
    return math.degrees(np.angle(value / against))


# DRIVEN SETS

@dataclass
class DrivenSet:
    amplitude: float           # V, nominal differential drive
    tank: complex              # fundamental of the I tank, V
    cs: complex                # 2f0 of v(cs_i), V
    couple: complex            # 2f0 of the current lq_couple draws from cs_i, A
    tails: complex             # 2f0 of the current lq_tails draws from cs_i, A
    couple_dc: float
    tails_dc: float
    change: float              # largest relative change of a 2f0 phasor over the last window

    @property
    def reference(self):
        return reference(self.tank)

    @property
    def core_dc(self):
        return self.couple_dc + self.tails_dc

    def row(self):
        return {
            "amplitude_v": self.amplitude,
            "tank_v": abs(self.tank),
            "cs_mv": 1e3 * abs(self.cs),
            "cs_deg": phase_deg(self.cs, self.reference),
            "couple_ua": 1e6 * abs(self.couple),
            "couple_psi_deg": phase_deg(self.couple, self.reference),
            "tails_ua": 1e6 * abs(self.tails),
            "tails_psi_deg": phase_deg(self.tails, self.reference),
            "core_dc_ma": 1e3 * self.core_dc,
            "couple_i2_over_i0": abs(self.couple) / self.core_dc,
            "tails_i2_over_i0": abs(self.tails) / self.core_dc,
            "settling_change": self.change,
        }


def driven_sets(path, amplitudes=AMPLITUDES, frequency=FREQUENCY, window_ns=WINDOW_NS):
    """One DrivenSet per amplitude from the wrdata file of the transient run."""
    waves = measure.read_wrdata(path)
    stop = waves.time[-1]
    window = window_ns * 1e-9
    found = []
    for number, amplitude in enumerate(amplitudes, 1):
        signals = {}
        for name in ("tank_i", "cs_i", "couple", "tails"):
            column = f"{name}_{number}"
            if column not in waves.names:
                raise CsNodeError(f"{path}: no column {column}")
            signals[name] = waves[column]
        last = {name: fit(waves.time, signal, frequency, stop - window, stop) for name, signal in signals.items()}
        before = {name: fit(waves.time, signal, frequency, stop - 2 * window, stop - window)
                  for name, signal in signals.items()}
        change = max(abs(last[name][2] - before[name][2]) / abs(last[name][2]) for name in ("cs_i", "couple", "tails"))
        if change > SETTLED:
            raise CsNodeError(f"the set at {amplitude} V has not settled: a 2f0 phasor moved by "
                              f"{100 * change:.1f}% between the last two windows")
        if last["couple"].dc <= 0 or last["tails"].dc <= 0:
            raise CsNodeError(f"the set at {amplitude} V draws no current from cs_i")
        found.append(DrivenSet(amplitude, last["tank_i"][1], last["cs_i"][2], last["couple"][2], last["tails"][2],
                               last["couple"].dc, last["tails"].dc, change))
    return found


# NETLISTS

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if match is None:
        raise CsNodeError(f"cannot read the value '{text}'")
    return float(match[1]) * SCALE[match[2] or ""]


def subcircuit(text, cell):
    """Lines of .subckt cell, from its .subckt line to its .ends line."""
    lines = text.splitlines()
    for first, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            break
    else:
        raise CsNodeError(f"no .subckt {cell}")
    for last in range(first + 1, len(lines)):
        if lines[last].split()[:1] and lines[last].split()[0].lower() == ".ends":
            return lines[first:last + 1]
    raise CsNodeError(f".subckt {cell} has no .ends")


@dataclass
class Wire:
    cell: str
    name: str
    other: str
    farad: float
    group: str


def group_of(cell, other):
    for group, nodes in WIRING[cell]:
        if nodes is None or other in nodes:
            return group
    raise CsNodeError(f"no wiring group of {cell} takes a capacitor to {other}")


def cs_wires(text, cell):
    """Every capacitor of cell on its I core's cs node."""
    lines = subcircuit(text, cell)
    port = PORTS[cell]
    found = []
    for line in lines[1:-1]:
        fields = line.split()
        if not fields or fields[0][0].lower() != "c":
            continue
        if len(fields) != 4:
            raise CsNodeError(f"{cell}: cannot read the capacitor line '{line}'")
        name, first, second, value = fields
        if port not in (first, second):
            continue
        if first == second:
            raise CsNodeError(f"{cell}: {name} has both ends on {port}")
        other = second if first == port else first
        found.append(Wire(cell, name, other, spice_number(value), group_of(cell, other)))
    if not found:
        raise CsNodeError(f"{cell}: no capacitor on {port}")
    return found


def contributor(cell, group):
    return f"{BLOCKS[cell]}, {group}"


def wiring_rows(wires):
    """[(contributor, farad)] in the order first met, each group summed."""
    totals = {}
    for wire in wires:
        key = contributor(wire.cell, wire.group)
        totals[key] = totals.get(key, 0.0) + wire.farad
    return list(totals.items())


def largest(rows):
    if not rows:
        raise CsNodeError("no contributor to compare")
    return max(rows, key=lambda row: row[1])


def table(rows, total, conductance=None):
    """Lines of a table of (contributor, farad) with each row's share of total, and a column
    of conductance when given as (row values, total)."""
    if total <= 0:
        raise CsNodeError("the total capacitance is not positive")
    width = max(len(name) for name, _ in rows + [("total", 0)])
    lines = [f"{'contributor':<{width}}  {'fF':>8}  {'share':>6}" + ("  {:>8}".format("G mS") if conductance else "")]
    values = list(conductance[0]) + [conductance[1]] if conductance else [None] * (len(rows) + 1)
    for (name, farad), siemens in zip(rows + [("total", total)], values):
        line = f"{name:<{width}}  {farad * 1e15:8.2f}  {100 * farad / total:5.1f}%"
        lines.append(line + (f"  {siemens * 1e3:8.3f}" if siemens is not None else ""))
    return lines


# SCRATCH CELLS

def _card(name, nodes, model, params):
    return " ".join([name, *nodes, model] + [f"{key}={value}" for key, value in params.items()])


def _devices(lines, node):
    """Indices of the MOSFET cards with a terminal on node."""
    found = []
    for index, line in enumerate(lines):
        if line[:1].upper() != "X":
            continue
        _, nodes, model, _ = parse(line)
        if MOSFET.match(model) and node in nodes:
            found.append(index)
    if not found:
        raise CsNodeError(f"no MOSFET on {node}")
    return found


def _reroute(lines, node, moved, joint):
    """Every MOSFET terminal on node moved to the node moved, with the element joint added
    before the cell's last line."""
    lines = list(lines)
    for index in _devices(lines, node):
        name, nodes, model, params = parse(lines[index])
        lines[index] = _card(name, [moved if terminal == node else terminal for terminal in nodes], model, params)
    return lines[:-1] + [joint, lines[-1]]


def add_probe(lines, port):
    """The cell with a 0 V source, vprobe_PORT, in series with every MOSFET terminal on port."""
    return _reroute(lines, port, f"probe_{port}", f"vprobe_{port} {port} probe_{port} 0")


def remove_wiring(lines, cell, group):
    port = PORTS[cell]
    kept, removed = [], 0
    for line in lines:
        fields = line.split()
        if (fields and fields[0][0].lower() == "c" and len(fields) == 4 and port in fields[1:3]
                and group_of(cell, fields[2] if fields[1] == port else fields[1]) == group):
            removed += 1
            continue
        kept.append(line)
    if not removed:
        raise CsNodeError(f"{cell}: no {group} on {port}")
    return kept


def zero_junctions(lines, node, near):
    """The diffusion on node (near) or across the channel from it, with no area and perimeter."""
    lines = list(lines)
    for index in _devices(lines, node):
        name, nodes, model, params = parse(lines[index])
        if node not in (nodes[0], nodes[2]):
            raise CsNodeError(f"{name} has no drain or source on {node}")
        on_drain = nodes[0] == node
        fields = ("ad", "pd") if on_drain == near else ("as", "ps")
        lines[index] = _card(name, nodes, model, {**params, **{field: "0" for field in fields}})
    return lines


def decouple(lines, node):
    """Every MOSFET terminal on node moved to a node joined to it by DECOUPLING."""
    return _reroute(lines, node, f"free_{node}", f"lfree_{node} {node} free_{node} {DECOUPLING}")


def remove_mim(lines, port):
    kept = [line for line in lines if not (line[:1].upper() == "X" and parse(line)[2] == MIM and port in parse(line)[1])]
    if len(kept) == len(lines):
        raise CsNodeError(f"no MIM on {port}")
    return kept


@dataclass
class Removal:
    cell: str
    action: str                # wiring, near, far, device, mim or wire_load
    group: str = ""


CELLS = ("lq_pair", "lq_couple", "lq_tails")
NAMES = {"near": "source junctions (cs side)", "far": "drain junctions (tank side)",
         "device": "gate-source and channel", "mim": "gate MIM into the gate"}
CASCODE_NAMES = {"near": "cascode drain junction", "device": "cascode drain intrinsic"}


def runs(wires):
    """{key: (contributor, [Removal])} of every AC run after the full one: each wiring group,
    junction side and device on cs alone, the coupling gate MIM alone, the macro's wire load,
    and each cell's terms together. A decoupled device takes its junctions with it."""
    plan = {}
    for cell in CELLS:
        names = NAMES if cell == "lq_pair" else CASCODE_NAMES
        groups = []
        for wire in wires:
            if wire.cell == cell and wire.group not in groups:
                groups.append(wire.group)
        if not groups:
            raise CsNodeError(f"{cell}: no wiring on {PORTS[cell]}")
        together = [Removal(cell, "wiring", group) for group in groups]
        for number, group in enumerate(groups):
            plan[f"{cell}_wiring{number}"] = (contributor(cell, group), [together[number]])
        for action in ("near", "far") if cell == "lq_pair" else ("near",):
            plan[f"{cell}_{action}"] = (contributor(cell, names[action]), [Removal(cell, action)])
        plan[f"{cell}_device"] = (contributor(cell, names["device"]), [Removal(cell, "device")])
        if cell == "lq_couple":
            plan[f"{cell}_mim"] = (contributor(cell, NAMES["mim"]), [Removal(cell, "mim")])
            together.append(Removal(cell, "mim"))
        plan[f"{cell}_all"] = (BLOCKS[cell], together + [Removal(cell, "device")])
    plan["luar_quad_wire"] = (contributor("luar_quad", "wire load"), [Removal("luar_quad", "wire_load")])
    return plan


def terms(full, removed, plan):
    """Contributor rows [(name, admittance)] and block rows [(name, admittance)] from the
    full admittance and each run's. A device's row is its run less its junctions. A cell's
    interaction row is its run with every term removed less the sum of its own rows, and the
    block rows end with what lies between the blocks."""
    missing = [key for key in plan if key not in removed]
    if missing:
        raise CsNodeError(f"no admittance for the runs {', '.join(missing)}")
    change = {key: full - value for key, value in removed.items()}
    rows, blocks = [], []
    for cell in CELLS:
        own = [(plan[key][0], change[key]) for key in plan if key.startswith(f"{cell}_wiring")]
        junctions = 0
        for action in ("near", "far"):
            key = f"{cell}_{action}"
            if key in plan:
                own.append((plan[key][0], change[key]))
                junctions += change[key]
        own.append((plan[f"{cell}_device"][0], change[f"{cell}_device"] - junctions))
        if f"{cell}_mim" in plan:
            own.append((plan[f"{cell}_mim"][0], change[f"{cell}_mim"]))
        together = change[f"{cell}_all"]
        own.append((contributor(cell, "interaction of its terms"), together - sum(value for _, value in own)))
        rows += own
        blocks.append((plan[f"{cell}_all"][0], together))
    rows.append((plan["luar_quad_wire"][0], change["luar_quad_wire"]))
    blocks.append((plan["luar_quad_wire"][0], change["luar_quad_wire"]))
    between = full - sum(value for _, value in blocks)
    rows.append(("between the blocks", between))
    blocks.append(("between the blocks", between))
    return rows, blocks


def scratch_cells(texts, taken=()):
    """cells.spice of one run: lq_bias as drawn in xschem, lq_pair for the Q core, its copy
    lq_pair_i for the I core, and lq_couple and lq_tails with their probes on cs_i, with
    each removal of taken applied to the I core's side."""
    cells = {cell: subcircuit(texts[cell], cell) for cell in ("lq_pair", "lq_couple", "lq_tails")}
    cells["lq_pair_i"] = [cells["lq_pair"][0].replace(" lq_pair ", " lq_pair_i ", 1), *cells["lq_pair"][1:-1],
                          ".ends lq_pair_i"]
    for cell in PROBED:
        cells[cell] = add_probe(cells[cell], PORTS[cell])
    for removal in taken:
        if removal.cell == "luar_quad":
            continue
        target = "lq_pair_i" if removal.cell == "lq_pair" else removal.cell
        port = PORTS[removal.cell]
        node = f"probe_{port}" if removal.cell in PROBED else port
        lines = cells[target]
        if removal.action == "wiring":
            lines = remove_wiring(lines, removal.cell, removal.group)
        elif removal.action in ("near", "far"):
            lines = zero_junctions(lines, node, removal.action == "near")
        elif removal.action == "device":
            lines = decouple(lines, node)
        elif removal.action == "mim":
            lines = remove_mim(lines, port)
        else:
            raise CsNodeError(f"unknown removal {removal.action}")
        cells[target] = lines
    text = ["* scratch copies for the cs node record, written by luar_quad.csnode", texts["lq_bias"], ""]
    for cell in ("lq_pair", "lq_pair_i", "lq_couple", "lq_tails"):
        text += cells[cell] + [""]
    return "\n".join(text)


# RUNS

def simulate(folder, cells, params):
    """Run the deck in folder on cells with params in place of its own; the figures it echoes."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    deck = DECK.read_text()
    overrides = "\n".join(f".param {name}={value}" for name, value in params.items())
    # ngspice keeps the last definition of a parameter
    deck, count = re.subn(r"(?mi)^\.end\s*\Z", f"{overrides}\n.end\n", deck)
    if count != 1:
        raise CsNodeError(f"{DECK} does not end with .end")
    (folder / "cs_node.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "cs_node.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "cs_node.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line)]
    if done.returncode != 0 or errors:
        raise CsNodeError(f"ngspice failed in {folder}: {errors[0] if errors else 'exit code ' + str(done.returncode)}")
    figures = {}
    for name in ("admittance_re", "admittance_im", "cs_i_dc_v", "couple_dc_ma", "tails_dc_ma"):
        values = re.findall(rf"(?m)^{name} = (\S+)$", log)
        if len(values) != 1:
            raise CsNodeError(f"{folder}: the run printed {len(values)} values of {name}, not one")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise CsNodeError(f"{folder}: {name} reads '{values[0]}'") from None
    return figures


def wire_loads():
    """Wire loads of luar_quad on the nodes that the deck loads, as deck parameters."""
    lines = subcircuit(LEVELS.read_text(), "luar_quad")
    params = {}
    for node in ("cs_i", "cs_q", "bias_t", "bias_c", "bias_v"):
        values = [line.split()[3] for line in lines[1:-1]
                  if line.split()[:1] == [f"cw_{node}"] and len(line.split()) == 4 and line.split()[1] == node]
        if len(values) != 1:
            raise CsNodeError(f"{LEVELS}: expected one cw_{node} on {node}")
        params[f"cw_{node}"] = f"{spice_number(values[0]):.6g}"
    return params


def capacitance(admittance, frequency=AC_FREQUENCY):
    return admittance.imag / (2 * np.pi * frequency)


# RECORD

def read_cells():
    texts = {cell: MERGED / f"{cell}.spice" for cell in CELLS}
    texts["lq_bias"] = BIAS
    for path in [*texts.values(), LEVELS]:
        if not path.is_file():
            raise CsNodeError(f"{path} is missing; build it with make all")
    texts = {cell: path.read_text() for cell, path in texts.items()}
    texts["lq_bias"] = "\n".join(subcircuit(texts["lq_bias"], "lq_bias"))
    wires = [wire for cell in CELLS for wire in cs_wires(texts[cell], cell)]
    wires += cs_wires(LEVELS.read_text(), "luar_quad")
    return texts, wires


def record(where):
    where = Path(where)
    texts, wires = read_cells()
    params = {"frequency": f"{FREQUENCY:.6g}", "ac_frequency": f"{AC_FREQUENCY:.6g}", "t_stop": f"{STOP_NS:g}n",
              **wire_loads()}
    params.update({f"amplitude_{number}": f"{amplitude:g}" for number, amplitude in enumerate(AMPLITUDES, 1)})

    # full run with the driven sets
    full = simulate(where / "full", scratch_cells(texts), {**params, "transient": 1})
    sets = driven_sets(where / "full" / "cs_node.dat")

    # admittance runs
    plan = runs(wires)
    removed = {}
    for key, (_, taken) in plan.items():
        extra = {"cw_cs_i": 0} if any(removal.action == "wire_load" for removal in taken) else {}
        figures = simulate(where / key, scratch_cells(texts, taken), {**params, **extra, "transient": 0})
        removed[key] = complex(figures["admittance_re"], figures["admittance_im"])
    admittance = complex(full["admittance_re"], full["admittance_im"])
    rows, blocks = terms(admittance, removed, plan)

    summary = {
        "corner": "tt",
        "cells": "lq_pair, lq_couple and lq_tails from build/merged (extracted), lq_bias from build/xschem (schematic)",
        "drive_hz": FREQUENCY,
        "operating_point": {"cs_i_v": full["cs_i_dc_v"], "couple_ma": full["couple_dc_ma"],
                            "tails_ma": full["tails_dc_ma"]},
        "driven_sets": [driven.row() for driven in sets],
        "admittance": {
            "frequency_hz": AC_FREQUENCY, "g_ms": 1e3 * admittance.real, "c_ff": 1e15 * capacitance(admittance),
            "rows": [{"contributor": name, "c_ff": 1e15 * capacitance(value), "g_ms": 1e3 * value.real}
                     for name, value in rows],
            "blocks": [{"block": name, "c_ff": 1e15 * capacitance(value), "g_ms": 1e3 * value.real}
                       for name, value in blocks]},
        "wiring": {"rows": [{"contributor": name, "c_ff": 1e15 * farad} for name, farad in wiring_rows(wires)],
                   "lines": [{"cell": wire.cell, "name": wire.name, "other": wire.other, "c_ff": 1e15 * wire.farad}
                             for wire in wires]},
    }
    (where / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary, admittance, rows, blocks, wires


def report(summary, admittance, rows, blocks, wires):
    point = summary["operating_point"]
    print(f"operating point: cs_i {point['cs_i_v']:.4f} V, lq_couple draws {point['couple_ma']:.4f} mA, "
          f"lq_tails {point['tails_ma']:.4f} mA")
    print()
    print(f"driven sets at {FREQUENCY * 1e-9:.2f} GHz, 2f0 phases against the 2f0 term of the square of the "
          "I tank voltage, currents as drawn from cs_i")
    print(f"{'drive V':>7} {'tank V':>7} {'cs mV':>7} {'cs deg':>7} {'couple uA':>9} {'psi deg':>7} "
          f"{'tails uA':>8} {'psi deg':>7} {'I0 mA':>6} {'couple i2/I0':>12} {'tails i2/I0':>11}")
    for row in summary["driven_sets"]:
        print(f"{row['amplitude_v']:7.2f} {row['tank_v']:7.4f} {row['cs_mv']:7.2f} {row['cs_deg']:7.1f} "
              f"{row['couple_ua']:9.1f} {row['couple_psi_deg']:7.1f} {row['tails_ua']:8.2f} "
              f"{row['tails_psi_deg']:7.1f} {row['core_dc_ma']:6.3f} {row['couple_i2_over_i0']:12.4f} "
              f"{row['tails_i2_over_i0']:11.5f}")
    print()
    total = capacitance(admittance)
    print(f"cs_i admittance at {AC_FREQUENCY * 1e-9:.2f} GHz: {1e3 * admittance.real:.3f} mS + j w "
          f"{1e15 * total:.1f} fF, |Z| {1 / abs(admittance):.1f} ohm, each contributor removed in turn")
    named = [(name, capacitance(value)) for name, value in rows]
    for line in table(named, total, ([value.real for _, value in rows], admittance.real)):
        print(line)
    name, farad = largest(named)
    print(f"largest: {name}, {1e15 * farad:.1f} fF")
    print()
    print("each block's terms removed together")
    for line in table([(name, capacitance(value)) for name, value in blocks], total,
                      ([value.real for _, value in blocks], admittance.real)):
        print(line)
    print()
    print("wiring capacitors on cs_i in the merged netlists and luar_quad")
    wiring = wiring_rows(wires)
    for line in table(wiring, sum(farad for _, farad in wiring)):
        print(line)
    name, farad = largest(wiring)
    print(f"largest: {name}, {1e15 * farad:.1f} fF")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luar_quad.csnode")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("record", help="driven-pair and admittance runs of the cs node at tt")
    run.add_argument("where", type=Path, nargs="?", default=RUNS)
    commands.add_parser("wiring", help="the wiring capacitors on cs_i, without a simulation")
    args = parser.parse_args(argv)
    try:
        if args.command == "record":
            report(*record(args.where))
        else:
            wiring = wiring_rows(read_cells()[1])
            for line in table(wiring, sum(farad for _, farad in wiring)):
                print(line)
    except (CsNodeError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
