"""Flattening of the hand-written and netlisted SPICE, for the device stress figure."""

import argparse
import re
import sys
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


class NetlistError(Exception):
    pass


def cards(text):
    """Lines of a SPICE text with continuations joined, comments dropped, in lower case."""
    joined = []
    for line in text.lower().split("\n"):
        line = re.sub(r"\s[;$]\s.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the text")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    # quoted parameter expressions hold spaces, and so may an equals sign
    joined = [re.sub(r"\s*=\s*", "=", line) for line in joined]
    return [re.sub(r"\s*=\s*('[^']*'|\{[^}]*\}|\"[^\"]*\")", lambda match: "=" + re.sub(r"\s", "", match[1]), line) for line in joined]


def subcircuits(texts):
    """{name: (ports, element lines)} of every .subckt in the texts."""
    found, current = {}, None
    for text in texts:
        for line in cards(text):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                found[current] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current:
                found[current][1].append(line)
    return found


def _nodes_and_model(words):
    """An X line's nodes and subcircuit name, parameters left out."""
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word)
    return plain[:-1], plain[-1]


def mosfets(instance, library, path=""):
    """[(device path, model, [d, g, s, b])] under one X line, node names as ngspice flattens them."""
    words = instance.split()
    nodes, model = _nodes_and_model(words)
    name = path + words[0]
    if MOSFET.match(model):
        if len(nodes) != 4:
            raise NetlistError(f"{name} has {len(nodes)} nodes, not four")
        return [(name, model, nodes)]
    if model not in library:
        if model.startswith("sky130_fd_pr__"):
            return []
        raise NetlistError(f"{name} instantiates {model}, which no netlist given defines")
    ports, lines = library[model]
    if len(ports) != len(nodes):
        raise NetlistError(f"{name} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
    outer = dict(zip(ports, nodes))
    found = []
    for line in lines:
        if not line.startswith("x"):
            continue
        inner_words = line.split()
        inner_nodes, inner_model = _nodes_and_model(inner_words)
        mapped = [outer.get(node, node if node in ("0", "gnd") else f"{name}.{node}") for node in inner_nodes]
        params = [word for word in inner_words[1:] if "=" in word]
        found += mosfets(" ".join([inner_words[0], *mapped, inner_model, *params]), library, name + ".")
    return found


def stress_script(devices):
    """ngspice lines: the .save cards and the control lines that print the peak voltage between any two terminals."""
    def vector(node):
        return "0" if node in ("0", "gnd") else f"v({node})"

    nodes = sorted({node for _, _, terminals in devices for node in terminals if node not in ("0", "gnd")})
    pairs = {}
    for name, _, terminals in devices:
        for first in range(4):
            for second in range(first + 1, 4):
                key = tuple(sorted((terminals[first], terminals[second])))
                if key[0] != key[1]:
                    pairs.setdefault(key, name)
    saves = [".save " + " ".join(vector(node) for node in nodes[start:start + 8]) for start in range(0, len(nodes), 8)]
    control = ["let peak_device_v = 0"]
    for (first, second), name in sorted(pairs.items()):
        control += [f"let pair_v = vecmax(abs({vector(first)} - {vector(second)}))",
                    "if pair_v > peak_device_v", "let peak_device_v = pair_v", f"set peak_device = {name}", "end"]
    control += ['echo "peak_device_v = $&peak_device_v"', 'echo "peak device: $peak_device"']
    return saves, control


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the device stress cards for one instance of the macro")
    parser.add_argument("instance", help="the X line of the bench, for example 'xdut vdd 0 en ... luar_quad'")
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--saves", type=Path, required=True)
    parser.add_argument("--control", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        library = subcircuits(path.read_text() for path in args.netlists)
        devices = mosfets(args.instance.lower(), library)
    except (NetlistError, OSError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    if not devices:
        print("netlist: no MOSFET under the instance", file=sys.stderr)
        return 1
    saves, control = stress_script(devices)
    args.saves.parent.mkdir(parents=True, exist_ok=True)
    args.saves.write_text("\n".join(saves) + "\n")
    args.control.write_text("\n".join(control) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
