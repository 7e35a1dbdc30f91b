"""Whole-circuit runs behind the command benches: deck assembly and ngspice."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "qvco.sp"


class BenchError(Exception):
    pass


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise BenchError(f"{name} is not set to a file; run this bench through signoff")
    return Path(value)


def deck(params, control=None, template=TEMPLATE, netlist=None):
    """The qvco deck with signoff's header and cell netlist in place of its own models and cells.

    params override the deck's .param defaults and the corner's vdd; control, when given,
    replaces the body of the control block. The deck's pull-in run is off unless params
    turn it on, so each deck makes one run. netlist, when given, replaces the cell netlist.
    """
    header = environment_file("SIGNOFF_HEADER").read_text()
    if netlist is None:
        netlist = environment_file("SIGNOFF_NETLIST").read_text()
    lines = []
    for line in template.read_text().split("\n")[1:]:
        if re.match(r"(?i)\.lib\b", line) or re.match(r"(?i)\.include\s+\.\./build/xschem/", line):
            continue
        line = re.sub(r"(?i)^(\.include\s+)\.\./", lambda match: f"{match[1]}{ROOT}/", line)
        if line.strip().lower() == ".end":
            continue
        lines.append(line)
    body = "\n".join(lines)
    if control is not None:
        head = re.split(r"(?mi)^\.control\b", body, maxsplit=1)[0]
        body = head + ".control\n" + "\n".join(control) + "\n.endc\n"
    overrides = {"vdd": os.environ.get("SIGNOFF_VDD", "1.8"), "pullin_run": 0, **params}
    # ngspice keeps the last definition of a parameter
    tail = "\n".join(f".param {name}={value}" for name, value in overrides.items())
    return f"* LUAR-QUAD command bench run\n{header}\n{netlist}\n{body}\n{tail}\n.end\n"


def simulate(text, folder, name):
    """Run one deck in its own folder and return the log, or raise with the first error line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {folder / name}.sp: {errors[0] if errors else 'exit code ' + str(done.returncode)}")
    return log
