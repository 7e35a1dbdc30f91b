"""Mismatch contributions from one-sigma offset runs of the whole circuit.

Each group offsets one device of the I side (or of one buffer) by its own mismatch sigma in a
scratch copy of the project: a DC source in series with a MOSFET gate, or a MIM capacitor
widened by its relative sigma. The change of e and of the I/Q imbalance against the nominal
run, times the square root of the number of like devices, is that group's one-sigma share.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parent.parent
ENABLE_NS = 5.05

# kit mismatch: threshold in mV um per device, MIM in percent um
NFET_MV_UM = 3.36
PFET_MV_UM = 5.86
MIM_PCT_UM = 0.47


class SensitivityError(Exception):
    pass


@dataclass
class Group:
    name: str
    block: str
    cell: str
    instance: str       # instance of cell in luar_quad.spice whose copy is offset
    device: str         # device line in the cell's netlist
    count: int          # like devices in the macro acting with about the same weight


GROUPS = [
    Group("core pair", "lq_pair", "lq_pair", "xpair_i", "XM1", 4),
    Group("tail source", "lq_tails", "lq_tails", "xtails", "XM1", 2),
    Group("tail cascode", "lq_tails", "lq_tails", "xtails", "XM3", 2),
    Group("coupling device", "lq_couple", "lq_couple", "xcouple", "XM1", 2),
    Group("coupling tail", "lq_couple", "lq_couple", "xcouple", "XM5", 2),
    Group("coupling cascode", "lq_couple", "lq_couple", "xcouple", "XM3", 2),
    Group("varactor at bias_low", "lq_bank", "lq_bank", "xbank_i", "XMVAP", 4),
    Group("varactor at bias_local", "lq_bank", "lq_bank", "xbank_i", "XMVBP", 4),
    Group("varactor on tune_low", "lq_bank", "lq_bank", "xbank_i", "XMVCP", 4),
    Group("varactor coupling MIM", "lq_bank", "lq_bank", "xbank_i", "XCCBP", 12),
    Group("fixed MIM", "lq_bank", "lq_bank", "xbank_i", "XCFP", 4),
    Group("band unit MIM, code 4", "lq_bank", "lq_bank", "xbank_i", "XCB20P", 16),
    Group("trim unit varactor, code 8", "lq_trim", "lq_trim", "xtrim_i", "XMU30P", 32),
    Group("trim unit MIM, code 8", "lq_trim", "lq_trim", "xtrim_i", "XCU30P", 32),
    Group("buffer input stage nfet", "lq_buffer", "lq_buffer", "xbuf_ip", "XM2", 4),
    Group("buffer input stage pfet", "lq_buffer", "lq_buffer", "xbuf_ip", "XM1", 4),
    Group("buffer second stage nfet", "lq_buffer", "lq_buffer", "xbuf_ip", "XM4", 4),
    Group("buffer second stage pfet", "lq_buffer", "lq_buffer", "xbuf_ip", "XM3", 4),
    Group("buffer output nfet", "lq_buffer", "lq_buffer", "xbuf_ip", "XM6", 4),
    Group("buffer output pfet", "lq_buffer", "lq_buffer", "xbuf_ip", "XM5", 4),
]


# NETLIST EDITS

def _subcircuit(text, cell):
    match = re.search(rf"(?ms)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*\n?", text)
    if match is None:
        raise SensitivityError(f"no .subckt {cell} in its netlist")
    return match[0]


def _device_card(body, device):
    """Start, end and joined text of the card of device, continuation lines included."""
    lines = body.split("\n")
    for number, line in enumerate(lines):
        if line.split()[:1] == [device]:
            last = number
            while last + 1 < len(lines) and lines[last + 1].startswith("+"):
                last += 1
            return number, last, " ".join([lines[number]] + [extra[1:] for extra in lines[number + 1:last + 1]])
    raise SensitivityError(f"no device {device} in the subcircuit")


def _value(card, name, body=""):
    """Value of name= on the card, through a .param of the subcircuit where it names one."""
    match = re.search(rf"(?i)\b{name}\s*=\s*([\w.+-]+)", card)
    if match is None:
        raise SensitivityError(f"no {name}= on '{card[:60]}'")
    value = match[1]
    if re.fullmatch(r"[A-Za-z_]\w*", value):
        found = re.search(rf"(?im)^\.param\b.*\b{value}\s*=\s*([0-9.eE+-]+)", body)
        if found is None:
            raise SensitivityError(f"{name}={value}: no .param {value} in the subcircuit")
        value = found[1]
    try:
        return float(value)
    except ValueError:
        raise SensitivityError(f"{name}={value} is not a number") from None


def offset_card(card, device, body=""):
    """Card(s) of device moved by one mismatch sigma, and the sigma as text."""
    words = card.split()
    model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
    if "fet_" in model:
        width, length = _value(card, "W", body), _value(card, "L", body)
        area = NFET_MV_UM if "nfet" in model else PFET_MV_UM
        sigma = area / math.sqrt(width * length) * 1e-3
        gate = words[2]
        words[2] = f"{gate}_offset"
        source = f"V{device}_offset {gate}_offset {gate} dc {sigma:.6g}"
        return f"{' '.join(words)}\n{source}", f"{sigma * 1e3:.3f} mV"
    if "cap_mim" in model:
        width, length = _value(card, "W", body), _value(card, "L", body)
        relative = MIM_PCT_UM / math.sqrt(width * length) / 100
        widened = re.sub(r"(?i)\bW\s*=\s*[0-9.eE+-]+", f"W={width * (1 + relative):.9g}", card, count=1)
        return widened, f"{relative * 100:.4f} %"
    raise SensitivityError(f"{device}: no mismatch rule for model '{model}'")


def offset_copy(netlist_text, cell, device):
    """A copy of cell named cell_offset with device moved by one sigma, and the sigma."""
    body = _subcircuit(netlist_text, cell)
    lines = body.split("\n")
    first, last, card = _device_card(body, device)
    moved, sigma = offset_card(card, device, body)
    lines[first:last + 1] = [moved]
    copy = "\n".join(lines)
    copy = re.sub(rf"(?m)^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{cell}_offset", copy, count=1)
    return copy, sigma


def retarget(macro_text, instance, cell):
    """luar_quad.spice with instance pointed at cell_offset."""
    pattern = re.compile(rf"(?m)^({re.escape(instance)}\s.*\s){re.escape(cell)}\s*$")
    if not pattern.search(macro_text):
        raise SensitivityError(f"no instance {instance} of {cell} in luar_quad.spice")
    return pattern.sub(rf"\g<1>{cell}_offset", macro_text, count=1)


# RUNS

def _skip(folder, names):
    """Copy the sources and the built netlists, not the runs."""
    if Path(folder) == ROOT:
        return {".git"}
    if Path(folder) == ROOT / "build":
        return {name for name in names if name not in ("xschem", "stress")}
    return {"__pycache__"} & set(names)


def scratch_copy(where):
    if where.exists():
        shutil.rmtree(where)
    shutil.copytree(ROOT, where, ignore=_skip, symlinks=True)
    return where


def run(where, stop_ns):
    out = where / "run"
    done = subprocess.run(["signoff", "sim", "signoff/luar_quad.toml", "qvco", "--corner", "tt",
                           "--at", f"t_stop={stop_ns}n", "--out", str(out)],
                          cwd=where, capture_output=True, text=True)
    (where / "sim.log").write_text(done.stdout + done.stderr)
    found = sorted((out / "spec" / "qvco").glob("tt*/qvco.dat"))
    if done.returncode != 0 or len(found) != 1:
        raise SensitivityError(f"{where}: the qvco run failed (see {where / 'sim.log'})")
    return dict(measure.signed_figures(found[0], ENABLE_NS, found[0].parent / "pullin.dat"))


def one(group, folder, stop_ns):
    where = scratch_copy(folder / re.sub(r"\W+", "_", group.name if group else "nominal"))
    sigma = ""
    if group is not None:
        netlist = where / "build" / "xschem" / f"{group.cell}.spice"
        text = netlist.read_text()
        copy, sigma = offset_copy(text, group.cell, group.device)
        netlist.write_text(text + "\n" + copy + "\n")
        macro = where / "spice" / "luar_quad.spice"
        macro.write_text(retarget(macro.read_text(), group.instance, group.cell))
    return sigma, run(where, stop_ns)


def table(results, nominal):
    rows = []
    for group, (sigma, figures) in results:
        tank = figures["tank_error_deg"] - nominal["tank_error_deg"]
        output = figures["output_error_deg"] - nominal["output_error_deg"]
        imbalance = figures["imbalance_db"] - nominal["imbalance_db"]
        scale = math.sqrt(group.count)
        rows.append((group, sigma, tank, output, imbalance, abs(tank) * scale, abs(output) * scale,
                     abs(imbalance) * scale))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luar_quad.sensitivity")
    parser.add_argument("--folder", default=str(ROOT / "build" / "sensitivity"), help="scratch copies and runs")
    parser.add_argument("--stop-ns", type=float, default=255.0, help="length of each qvco run")
    parser.add_argument("-j", type=int, default=2, help="runs at once")
    parser.add_argument("--only", nargs="*", help="group names to run (default: all)")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    groups = [group for group in GROUPS if not args.only or group.name in args.only]
    try:
        with ThreadPoolExecutor(max_workers=args.j) as pool:
            nominal_job = pool.submit(one, None, folder, args.stop_ns)
            jobs = [(group, pool.submit(one, group, folder, args.stop_ns)) for group in groups]
            nominal = nominal_job.result()[1]
            results = [(group, job.result()) for group, job in jobs]
    except (SensitivityError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    pullin = f"{nominal['pullin_ns']:.1f} ns" if "pullin_ns" in nominal else "none, e within 0.3 deg once the swing held"
    print(f"nominal: tank e {nominal['tank_error_deg']:+.4f} deg, output e {nominal['output_error_deg']:+.4f} deg, "
          f"imbalance {nominal['imbalance_db']:+.5f} dB, pull-in {pullin}")
    print(f"{'group':30s} {'block':10s} {'sigma':>11s} {'n':>3s} {'de tank':>9s} {'de out':>9s} {'dimb dB':>9s} "
          f"{'tank sd':>8s} {'out sd':>8s} {'imb sd':>8s}")
    rows = table(results, nominal)
    for group, sigma, tank, output, imbalance, tank_sd, output_sd, imbalance_sd in rows:
        print(f"{group.name:30s} {group.block:10s} {sigma:>11s} {group.count:3d} {tank:+9.4f} {output:+9.4f} "
              f"{imbalance:+9.5f} {tank_sd:8.3f} {output_sd:8.3f} {imbalance_sd:8.4f}")
    blocks = {}
    for group, _, _, _, _, tank_sd, output_sd, imbalance_sd in rows:
        total = blocks.setdefault(group.block, [0.0, 0.0, 0.0])
        total[0] += tank_sd ** 2
        total[1] += output_sd ** 2
        total[2] += imbalance_sd ** 2
    print("block totals (root sum of squares)")
    for block, (tank, output, imbalance) in blocks.items():
        print(f"{block:12s} tank {math.sqrt(tank):.3f} deg  output {math.sqrt(output):.3f} deg  "
              f"imbalance {math.sqrt(imbalance):.4f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
