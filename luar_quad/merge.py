"""Parallel-finger reduction of a Magic extraction, for the whole-circuit benches.

Magic writes every drawn finger as a transistor of its own, which made a whole-circuit run
about four times slower than the schematic. Fingers that share all four nodes, the model and
the length are one device: their widths and junction areas and perimeters add. Devices whose
terminals all sit on one node (the shorted dummies) are dropped. Every other line, the wiring
capacitors among them, is kept as Magic wrote it.
"""

import argparse
import re
import sys
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def _number(text):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"'{text}' is not a plain number") from None


def _format(value):
    return f"{value:.6g}"


def parse(line):
    """(name, nodes, model, {parameter: text}) of an X line."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], plain[:-1], plain[-1], params


def reduce(text):
    """The netlist text with parallel MOSFET fingers merged and shorted devices dropped."""
    out, groups, order = [], {}, []
    for line in text.splitlines():
        if not line.upper().startswith("X"):
            if line.startswith(".ends"):
                out += [merged(key, groups[key]) for key in order]
                groups, order = {}, []
            out.append(line)
            continue
        name, nodes, model, params = parse(line)
        if len(set(nodes)) == 1:
            continue
        if not MOSFET.match(model):
            out.append(line)
            continue
        if len(nodes) != 4:
            raise MergeError(f"{name} has {len(nodes)} nodes, not four")
        drain, gate, source, body = nodes
        if source < drain:
            drain, source = source, drain
            params = {**params, "ad": params.get("as", "0"), "as": params.get("ad", "0"),
                      "pd": params.get("ps", "0"), "ps": params.get("pd", "0")}
        key = (drain, gate, source, body, model, _number(params["l"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, params))
    if order:
        raise MergeError("devices after the last .ends")
    return "\n".join(out) + "\n"


def merged(key, fingers):
    """One X line for a group of parallel fingers, named after the first."""
    drain, gate, source, body, model, _ = key
    name, first = fingers[0]
    params = dict(first)
    for field in SUMMED:
        if field in first:
            params[field] = _format(sum(_number(finger.get(field, "0")) for _, finger in fingers))
    words = [name, drain, gate, source, body, model] + [f"{field}={value}" for field, value in params.items()]
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel fingers of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        text = reduce(args.source.read_text())
    except (MergeError, OSError, KeyError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
