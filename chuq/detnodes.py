# ----------------------------------------------------------------------
# detnodes.py  detector node capacitances of the extracted core
# ----------------------------------------------------------------------
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

NODES = ("det_i", "det_q", "det_s")
OPPOSITE = {"det_i": "qout", "det_q": "iout"}
SUFFIX = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def value(text):
    """A SPICE number with an optional scale suffix, in farads."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    number, unit = match.groups()
    if not unit:
        return float(number)
    if unit[0].lower() not in SUFFIX:
        raise ValueError(f"unknown scale in {text!r}")
    return float(number) * SUFFIX[unit[0].lower()]


def capacitors(path, cell="chuq_core"):
    """Each capacitor of one subcircuit as (net, net, farads)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no netlist")
    found, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends":
            if inside:
                return found
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"{path}: short capacitor line: {line}")
            found.append((words[1], words[2], value(words[3])))
    raise ValueError(f"{path}: no complete subcircuit {cell}")


def figures(path):
    total = defaultdict(float)
    pair = defaultdict(float)
    for a, b, farads in capacitors(path):
        total[a] += farads
        total[b] += farads
        pair[frozenset((a, b))] += farads
    missing = [node for node in NODES if node not in total]
    if missing:
        raise ValueError(f"no extracted capacitance on {', '.join(missing)}")

    result = {f"{node}_ff": total[node] * 1e15 for node in NODES}
    node_ff = [result[f"{node}_ff"] for node in NODES]
    result["node_spread_ff"] = max(node_ff) - min(node_ff)
    coupling = {node: pair[frozenset((node, other))] * 1e15 for node, other in OPPOSITE.items()}
    for node, ff in coupling.items():
        result[f"{node}_opposite_ff"] = ff
    result["opposite_coupling_ff"] = max(coupling.values())
    return result


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path:
        sys.exit("detnodes: give the extracted netlist or set SIGNOFF_NETLIST")
    try:
        result = figures(path)
    except (OSError, ValueError) as error:
        sys.exit(f"detnodes: {error}")
    for name, number in result.items():
        print(f"{name} = {number:.4f}")


if __name__ == "__main__":
    main(sys.argv)
