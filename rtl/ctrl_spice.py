#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ctrl_spice.py  routed chuq_ctrl netlist to a SPICE subcircuit
# ----------------------------------------------------------------------

import argparse
import json
import os
import re
import sys

PORTS = ["sel0", "sel1", "en_i", "en_ib", "en_q", "en_qb", "en_s", "en_sb"]
SUPPLIES = {"VDD": "vtest", "VSS": "vss"}
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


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


# ======================================================================
# Extracted loads
# ======================================================================

def spef_loads(text):
    """{net name: total capacitance in farads} of a SPEF file."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit or unit.group(2).upper() not in UNITS:
        raise ValueError("SPEF has no capacitance unit")
    scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*\n(.*?)^\*(?!\d)", text, re.M | re.S)
    for line in (section.group(1) if section else "").splitlines():
        if line.strip():
            key, name = line.split()
            names[key] = name.replace("\\", "")

    loads = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(key, key.replace("\\", ""))
        if name.startswith("*"):
            raise ValueError(f"SPEF net {key} is not in its name map")
        loads[name] = float(value) * scale
    if not loads:
        raise ValueError("SPEF holds no net")
    return loads


def net_bits(module, name):
    """The netlist bit of a SPEF net name such as net3 or sel[0]."""
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    base, index = (match.group(1), int(match.group(2))) if match else (name, 0)
    entry = module["netnames"].get(base)
    if entry is None or index >= len(entry["bits"]):
        raise ValueError(f"SPEF net {name} is not in the netlist")
    return entry["bits"][index]


# ======================================================================
# Conversion
# ======================================================================

def convert(netlist, pins, loads):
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

    used = {node for line in lines for node in line.split()[1:-1]} - set(SUPPLIES.values())
    capacitance = {}
    for name, farads in loads.items():
        bit = net_bits(module, name)
        node = names.get(bit, f"n{bit}")
        capacitance[node] = capacitance.get(node, 0.0) + farads
    missing = sorted(used - set(capacitance))
    if missing:
        raise ValueError(f"SPEF has no load for nets {missing}")
    nets = sorted(node for node in capacitance if node in used)
    wires = [f"XCW{number} {net} vss cparasitic c={capacitance[net] * 1e15:.4g}f"
             for number, net in enumerate(nets, start=1)]

    return "\n".join([
        "* " + "-" * 70,
        "* chuq_ctrl.spice  select decoder from the routed netlist of the flow",
        "* " + "-" * 70,
        "* Wire loads are the total capacitance of each net in the flow's",
        "* extraction, coupling included, lumped to ground.",
        "",
        f".subckt chuq_ctrl {' '.join(PORTS)} vtest vss",
        *lines,
        "",
        "* extracted wire loads",
        *wires,
        ".ends chuq_ctrl",
        "",
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="yosys JSON of the routed netlist")
    parser.add_argument("spef", help="extracted parasitics of the routed block")
    parser.add_argument("output")
    parser.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/nonexistent"),
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    args = parser.parse_args()

    with open(args.netlist) as handle:
        netlist = json.load(handle)
    with open(args.spef) as handle:
        loads = spef_loads(handle.read())
    text = convert(netlist, cell_pins(args.cells), loads)
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"ctrl_spice: {error}")
