#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ctrl_spice.py  yosys netlist of chuq_ctrl to a SPICE subcircuit
# ----------------------------------------------------------------------

import argparse
import json
import os
import re
import sys

PORTS = ["sel0", "sel1", "en_i", "en_ib", "en_q", "en_qb", "en_s", "en_sb"]
SUPPLIES = {"VDD": "vtest", "VSS": "gnd"}
WIRE_LOAD = "2f"


def cell_pins(spice_path):
    pins = {}
    with open(spice_path) as handle:
        for line in handle:
            match = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
            if match:
                pins[match.group(1)] = match.group(2).split()
    if not pins:
        raise ValueError(f"no subcircuits in {spice_path}")
    return pins


def port_names(module):
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            label = f"{name}{index}" if len(bits) > 1 else name
            if not isinstance(bit, int):
                raise ValueError(f"port {label} is tied to constant {bit}")
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {label} share one net")
            names[bit] = label
    missing = [port for port in PORTS if port not in names.values()]
    if missing:
        raise ValueError(f"netlist lacks ports {missing}")
    return names


def convert(netlist, pins):
    module = netlist["modules"]["chuq_ctrl"]
    names = port_names(module)
    driven = set()
    lines = []

    for number, cell in enumerate(module["cells"].values(), start=1):
        kind = cell["type"]
        if kind not in pins:
            raise ValueError(f"cell {kind} has no SPICE model")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1 or not isinstance(bits[0], int):
                raise ValueError(f"{kind} pin {pin} is unconnected or constant")
            bit = bits[0]
            nodes.append(names.get(bit, f"n{bit}"))
            if cell["port_directions"][pin] == "output":
                driven.add(bit)
        lines.append(f"X{number} {' '.join(nodes)} {kind}")

    for bit, label in names.items():
        if label.startswith("en") and bit not in driven:
            raise ValueError(f"output {label} has no driver")

    nets = sorted({node for line in lines for node in line.split()[1:-1]} - set(SUPPLIES.values()))
    loads = [f"XCW{number} {net} gnd cparasitic c={WIRE_LOAD}" for number, net in enumerate(nets, start=1)]

    return "\n".join([
        "* " + "-" * 70,
        "* chuq_ctrl.spice  select decoder, generated from rtl/chuq_ctrl.sv",
        "* " + "-" * 70,
        "",
        f".subckt chuq_ctrl {' '.join(PORTS)} vtest gnd",
        *lines,
        "",
        "* estimated wire loads",
        *loads,
        ".ends chuq_ctrl",
        "",
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/nonexistent"),
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    args = parser.parse_args()

    with open(args.netlist) as handle:
        netlist = json.load(handle)
    text = convert(netlist, cell_pins(args.cells))
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"ctrl_spice: {error}")
