# ----------------------------------------------------------------------
# powergrid.py  DC drop and current density of the drawn grid
# ----------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from . import grid, post, sparam
from .biasloop import cards
from .model import ngspice_cpu, signoff_paths, simulate

ROOT = Path(__file__).resolve().parent.parent
LAYOUT_SCRIPT = ROOT / "layout" / "chuq_core.py"
SHAPES_SCRIPT = ROOT / "layout" / "gridshapes.py"
SCHEMATIC = ROOT / "spice" / "chuq_core.spice"
CELL = "chuq_core"

IREF = 110e-6
IGC = 110e-6
LATE = (2.5e-6, 3.0e-6)
EARLY = (2.0e-6, 2.5e-6)

# terminal names and body index of each kit device, None for no DC
MODELS = {
    "npn13g2":      (("c", "b", "e", "sub"), 3),
    "rppd":         (("a", "b", "body"), 2),
    "rhigh":        (("a", "b", "body"), 2),
    "sg13_lv_nmos": (("d", "g", "s", "b"), 3),
    "sg13_lv_pmos": (("d", "g", "s", "b"), 3),
    "cap_cmim":     None,
}
# terminals that may be drawn either way round
SWAPPABLE = {"rppd": (0, 1), "rhigh": (0, 1), "sg13_lv_nmos": (0, 2), "sg13_lv_pmos": (0, 2)}
EMITTER = 2
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# ======================================================================
# Mirrors and loads
# ======================================================================
# Each ground is solved with its own pin at 0 V, so an emitter's
# potential is its drop to that pin, and the difference between a unit
# and its reference is the part of the mirror error drawn inside the core.
# The stage-2 reference sits on the I return, so a Q unit reads the loop
# from its own pin through the offset between the pins, which is left to
# mirror_error, back to the reference.
# reference, its net, and (output path or prefix, output net) of each group
MIRRORS = {
    "stage1":        ("xbias.xqr1", "vss", (("xamp_i.xq1_", "vss"), ("xamp_q.xq1_", "vss"))),
    "stage2_i":      ("xbias.xqr2", "vss_rfi", (("xamp_i.xq2_", "vss_rfi"),)),
    "stage2_q":      ("xbias.xqr2", "vss_rfi", (("xamp_q.xq2_", "vss_rfq"),)),
    "stage2_sinks":  ("xbias.xqr2", "vss_rfi", (("xbias.xqb1", "vss_rfi"), ("xbias.xqb2", "vss_rfi"))),
}
STAGE2 = ("stage2_i", "stage2_q")
GROUNDS = ("vss", "vss_rfi", "vss_rfq")
COLLECTOR_LOADS = ("xamp_i.xrc1", "xamp_i.xrc2", "xamp_q.xrc1", "xamp_q.xrc2")

# Pin resistance of the I and Q returns in ohm, as the pin benches set
# them: both shared, both own, and each return 15 mohm over the other.
RETURN_CASES = ((0.2, 0.2), (0.05, 0.05), (0.065, 0.05), (0.05, 0.065))

UNNAMED_SHARE = 0.01
UNNAMED_AMPS = 5e-6
SUPPLY_AGREEMENT = 0.01

SENSE = "vgs_"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


# ======================================================================
# Netlists
# ======================================================================

def strip_comment(line):
    for mark in ("$", ";"):
        if mark in line:
            line = line[:line.index(mark)]
    return line.rstrip()


def device_words(words):
    """Name, nets and model of an X card, parameters dropped."""
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1]


def read_subckts(path, found=None):
    """Subcircuits of a netlist and its .include files, by lower-case name."""
    path = Path(path)
    found = {} if found is None else found
    current = None
    for line in cards("\n".join(strip_comment(line) for line in path.read_text().splitlines())):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            read_subckts(path.parent / words[1].strip("'\""), found)
        elif keyword == ".subckt":
            current = {"ports": [word.lower() for word in words[2:] if "=" not in word], "cards": []}
            found[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current["cards"].append([word.lower() for word in words])
    return found


def flatten(subckts, top=CELL):
    """(path, model, nets) of every kit device below top.

    An internal net n of instance x1 is x1_n, as the extraction names it,
    and a port takes its parent's net.
    """
    if top not in subckts:
        raise ValueError(f"the schematic holds no subcircuit {top}")
    devices = []

    def walk(name, path, nets, depth):
        if depth > 20:
            raise ValueError(f"{name}: the schematic hierarchy does not end")
        prefix = "".join(f"{part}_" for part in path)
        for words in subckts[name]["cards"]:
            instance, connections, model = device_words(words)
            local = [nets.get(net, f"{prefix}{net}") for net in connections]
            if model in subckts:
                child = subckts[model]
                if len(child["ports"]) != len(local):
                    raise ValueError(f"{instance}: {len(local)} nets for the {len(child['ports'])} ports of {model}")
                walk(model, path + [instance], dict(zip(child["ports"], local)), depth + 1)
            elif model in MODELS:
                devices.append((".".join(path + [instance]), model, tuple(local)))
            else:
                raise ValueError(f"{instance}: unknown model or subcircuit {model}")

    walk(top, [], {port: port for port in subckts[top]["ports"]}, 0)
    return devices


def extracted_devices(lines):
    """(card index, name, model, nets) of every X card in the core subcircuit."""
    found = []
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == CELL
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            name, nets, model = device_words(words)
            model = model.lower()
            if model not in MODELS:
                raise ValueError(f"{name}: unknown device model {model} in the extracted core")
            found.append((index, name, model, tuple(net.lower() for net in nets)))
    if not found:
        raise ValueError(f"the extracted netlist holds no devices in {CELL}")
    return found


def live_terminals(model, nets):
    """Indices of the non-body terminals of a device, none for a cap."""
    spec = MODELS[model]
    if spec is None:
        return []
    names, body = spec
    if len(nets) != len(names):
        raise ValueError(f"{model} with {len(nets)} terminals, expected {len(names)}")
    return [index for index in range(len(names)) if index != body]


def add_senses(text, networked):
    """The extracted core with a 0 V source in every device terminal on a networked net.

    Returns the netlist and (source, device, net) of each source.
    """
    lines = cards(text)
    senses = []
    for index, name, model, nets in extracted_devices(lines):
        words = lines[index].split()
        position = [number for number, word in enumerate(words) if "=" not in word]
        for terminal in live_terminals(model, nets):
            if nets[terminal] not in networked:
                continue
            source = f"{SENSE}{len(senses)}"
            node = f"{source}_n"
            words[position[1 + terminal]] = node
            senses.append((source, name, nets[terminal], node))
        lines[index] = " ".join(words)
    ends = [number for number, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise ValueError(f"{len(ends)} .ends cards in the core netlist, expected one")
    lines[ends[0]:ends[0]] = [f"{source} {net} {node} dc 0" for source, _, net, node in senses]
    return "\n".join(lines) + "\n", [(source, device, net) for source, device, net, _ in senses]


# ======================================================================
# Grouping
# ======================================================================

def signature(model, nets, known=None):
    nets = [net if known is None or net in known else "*" for net in nets]
    if model in SWAPPABLE:
        first, second = SWAPPABLE[model]
        if nets[second] < nets[first]:
            nets[first], nets[second] = nets[second], nets[first]
    return (model, tuple(nets))


def touches(model, nets, networked):
    return any(nets[terminal] in networked for terminal in live_terminals(model, nets))


def merge_series(extracted, schematic_nets):
    """Extracted resistors with the segments of a split body joined into one.

    The extraction cuts a long rppd into segments joined by nets of its
    own naming. A net that the schematic does not know and that only two
    resistor ends of one model touch is taken as such a joint. Returns
    (name, model, nets, members).
    """
    ends = {}
    for name, model, nets in extracted:
        for terminal in (live_terminals(model, nets) if MODELS[model] else range(len(nets))):
            ends.setdefault(nets[terminal], []).append((name, model))
    joints = {net for net, users in ends.items()
              if net not in schematic_nets and len(users) == 2
              and users[0][1] == users[1][1] and users[0][1] in ("rppd", "rhigh") and users[0][0] != users[1][0]}
    devices = {name: (model, list(nets)) for name, model, nets in extracted}
    merged = []
    done = set()
    for name, model, nets in extracted:
        if name in done:
            continue
        if model not in ("rppd", "rhigh") or not any(net in joints for net in nets[:2]):
            merged.append((name, model, tuple(nets), (name,)))
            done.add(name)
            continue
        # walk the chain out to both ends
        members = [name]
        done.add(name)
        outer = []
        for start in nets[:2]:
            net, current = start, name
            while net in joints:
                following = [user for user, _ in ends[net] if user != current][0]
                if following in done:
                    break
                members.append(following)
                done.add(following)
                pair = devices[following][1][:2]
                net = pair[1] if pair[0] == net else pair[0]
                current = following
            outer.append(net)
        merged.append(("+".join(members), model, (outer[0], outer[1], nets[2]), tuple(members)))
    return merged


def merge_fingers(joined, schematic):
    """Extracted MOS fingers joined into the multi-finger devices of the schematic.

    The extraction writes one device for each finger. Where a group of
    one model and one set of nets holds fewer schematic devices than
    extracted ones, and a whole number of fingers each, the fingers are
    dealt out to the schematic devices. Returns (name, model, nets, members).
    """
    counts = Counter(signature(model, nets) for _, model, nets in schematic)
    groups = {}
    for entry in joined:
        key = signature(entry[1], entry[2])
        groups.setdefault(key, []).append(entry)
    merged = []
    for key, entries in groups.items():
        wanted = counts.get(key, 0)
        if key[0] not in MOS or not wanted or len(entries) <= wanted or len(entries) % wanted:
            merged += entries
            continue
        size = len(entries) // wanted
        for start in range(0, len(entries), size):
            part = entries[start:start + size]
            members = tuple(member for entry in part for member in entry[3])
            merged.append(("+".join(entry[0] for entry in part), part[0][1], part[0][2], members))
    return merged


def schematic_currents(schematic, extracted, injected, networked):
    """Current that each schematic device drives into each networked net it touches.

    schematic is (path, model, nets), extracted (name, model, nets) and
    injected maps an extracted name to {net: A}. Devices are paired by
    their model and terminal nets, and each group's mean is shared out.
    Devices left over are paired again with the nets that only one side
    knows taken as wildcards.
    """
    schematic_nets = {net for _, _, nets in schematic for net in nets}
    joined = merge_fingers(merge_series(extracted, schematic_nets), schematic)
    extracted_nets = {net for _, _, nets, _ in joined for net in nets}
    left = [(path, model, nets) for path, model, nets in schematic if touches(model, nets, networked)]
    found = [(name, model, nets, members) for name, model, nets, members in joined if touches(model, nets, networked)]

    def pair(known_schematic, known_extracted):
        groups = {}
        for path, model, nets in left:
            groups.setdefault(signature(model, nets, known_schematic), [[], []])[0].append((path, nets))
        for name, model, nets, members in found:
            groups.setdefault(signature(model, nets, known_extracted), [[], []])[1].append((members, nets))
        return groups

    exact = pair(None, None)
    matched = {key: group for key, group in exact.items() if len(group[0]) == len(group[1])}
    left = [item for item in left if signature(item[1], item[2]) not in matched]
    found = [item for item in found if signature(item[1], item[2]) not in matched]
    loose = pair(extracted_nets, schematic_nets)
    mismatched = [(key, len(paths), len(names)) for key, (paths, names) in loose.items() if len(paths) != len(names)]
    if mismatched:
        text = "; ".join(f"{model} on {' '.join(nets)}: {drawn} in the schematic, {count} extracted"
                         for (model, nets), drawn, count in sorted(mismatched)[:6])
        raise ValueError(f"{len(mismatched)} device groups differ between schematic and extraction: {text}")

    result = {}
    for (model, _), (paths, names) in list(matched.items()) + list(loose.items()):
        for path, nets in paths:
            on = sorted({nets[terminal] for terminal in live_terminals(model, nets) if nets[terminal] in networked})
            mean = {}
            for net in on:
                values = [sum(injected.get(member, {}).get(net, 0.0) for member in members) for members, _ in names]
                mean[net] = float(np.mean(values))
            result[path] = mean
    return result


def terminal_currents(map_terminals, device_currents, networked):
    """(device, net) currents of the map's terminals and the share the map leaves out."""
    currents = {}
    for entry in map_terminals:
        key = (entry["device"], entry["net"])
        if key[1] not in device_currents.get(key[0], {}):
            raise ValueError(f"the map puts {key[0]} on {key[1]}, which no terminal of it touches")
        currents[key] = device_currents[key[0]][key[1]]
    for net in sorted(networked):
        values = [(path, nets[net]) for path, nets in device_currents.items() if net in nets]
        total = max(sum(value for _, value in values if value > 0), -sum(value for _, value in values if value < 0))
        left = [(path, value) for path, value in values if (path, net) not in currents]
        unnamed = sum(abs(value) for _, value in left)
        if unnamed > UNNAMED_AMPS or unnamed > UNNAMED_SHARE * total:
            worst = sorted(left, key=lambda item: -abs(item[1]))[:4]
            names = ", ".join(f"{path} {value * 1e6:.3g} uA" for path, value in worst)
            raise ValueError(f"{net}: {unnamed * 1e6:.4g} uA of {total * 1e6:.4g} uA enters from devices"
                             f" the map does not name ({names})")
    return currents


def check_emitters(map_terminals, schematic, emitters):
    """Every drawn npn13G2 emitter has exactly one map terminal, and every mapped emitter is drawn."""
    models = {path: (model, nets) for path, model, nets in schematic}
    tolerance = 1e-3

    def inside(box, strip):
        return (box[0] >= strip[0] - tolerance and box[1] >= strip[1] - tolerance
                and box[2] <= strip[2] + tolerance and box[3] <= strip[3] + tolerance)

    counts = [0] * len(emitters)
    for entry in map_terminals:
        model, nets = models.get(entry["device"], (None, ()))
        if model != "npn13g2" or entry["net"] != nets[EMITTER]:
            continue
        hits = [number for number, strip in enumerate(emitters)
                if entry["layer"] == "Metal1" and inside(entry["box"], strip)]
        for number in hits:
            counts[number] += 1
        other = [nets[index] for index in (0, 1)]
        if not hits and entry["net"] not in other:
            raise ValueError(f"the map's emitter of {entry['device']} at {entry['box']} is on no npn13G2 emitter")
    for number, count in enumerate(counts):
        if count != 1:
            raise ValueError(f"the npn13G2 emitter at {emitters[number]} has {count} map terminals, expected one")


# ======================================================================
# Deck
# ======================================================================

def grid_deck(header, netlist, senses):
    lines = [
        "* power_grid: idle currents of the extracted core after a power-up transient",
        f".include {header}",
        f".include {netlist}",
        "",
        "* rails and bias currents with real edges",
        ".param tramp=20n",
        "vcc    vcc    0      dc 0 pwl(0 0 5n 0 {5n+tramp} {vdd})",
        "vtst   vtest  0      dc 0 pwl(0 0 5n 0 {5n+tramp} {vtest})",
        f"iiref  0      iref   dc 0 pwl(0 0 10n 0 {{10n+tramp}} {IREF:g})",
        f"iigc   0      igc    dc 0 pwl(0 0 10n 0 {{10n+tramp}} {IGC:g})",
        "",
        "* receive mode, every select gate off",
        "rsel0  sel0   0      100",
        "rsel1  sel1   0      100",
        "ren_i  en_i   0      1k",
        "ren_q  en_q   0      1k",
        "ren_s  en_s   0      1k",
        "ren_ib en_ib  vtest  1k",
        "ren_qb en_qb  vtest  1k",
        "ren_sb en_sb  vtest  1k",
        "",
        "rdet   det    0      10meg",
        "cdet   det    0      10p",
        "rin_i  hyb_i  0      50",
        "rin_q  hyb_q  0      50",
        "rl_i   iout   0      50",
        "rl_q   qout   0      50",
        "xdut   hyb_i hyb_q iout qout det vcc vtest 0 0 0 iref igc sel0 sel1",
        "+      en_i en_ib en_q en_qb en_s en_sb  chuq_core",
        "",
        ".options klu",
        ".tran 0.1n 3u 0 2n uic",
        "",
        ".control",
        "set num_threads=1",
        "run",
    ]
    probes = [("supply", "i(vcc)")] + [(source, f"i(v.xdut.{source})") for source, _, _ in senses]
    for name, vector in probes:
        lines += [f"meas tran {name}_late avg {vector} from={LATE[0]:g} to={LATE[1]:g}",
                  f"meas tran {name}_early avg {vector} from={EARLY[0]:g} to={EARLY[1]:g}"]
    for name, _ in probes:
        lines += [f"print {name}_late", f"print {name}_early"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_measures(log, senses):
    values = {}
    for line in log.splitlines():
        found = FIGURE.match(line)
        if found:
            values[found[1].lower()] = float(found[2])
    result = {}
    for name in ["supply"] + [source for source, _, _ in senses]:
        for part in ("late", "early"):
            key = f"{name}_{part}"
            if key not in values or not np.isfinite(values[key]):
                raise ValueError(f"the grid run printed no {key}")
        result[name] = (values[f"{name}_late"], values[f"{name}_early"])
    return result


def injections(senses, measured):
    """Current each extracted device drives into each networked net, and the largest drift in %."""
    injected = {}
    drift = 0.0
    for source, device, net in senses:
        late, early = measured[source]
        # a sense source carries current from the net into the device
        nets = injected.setdefault(device, {})
        nets[net] = nets.get(net, 0.0) - late
        if abs(late) > 1e-6:
            drift = max(drift, 100.0 * abs(late - early) / abs(late))
    return injected, drift


# ======================================================================
# Figures
# ======================================================================

def mirror_figures(potentials, devices):
    """Worst emitter drop of each mirror against its reference, and the unit that sets it.

    A unit on another ground than its reference reads the reference's
    drop to its pin less the unit's drop to its own pin.
    """
    figures, notes = {}, []
    for stage, (reference, reference_net, groups) in MIRRORS.items():
        key = (reference, reference_net)
        if key not in potentials:
            raise ValueError(f"{stage}: no {reference_net} terminal of the reference {reference}")
        drops = []
        for prefix, net in groups:
            outputs = [path for path in devices if path.startswith(prefix) or path == prefix]
            if not outputs:
                raise ValueError(f"{stage}: no output units {prefix} in the schematic")
            for path in outputs:
                if (path, net) not in potentials:
                    raise ValueError(f"{stage}: no {net} terminal of the output {path}")
                drops.append((abs(potentials[key] - potentials[(path, net)]), path, net))
        drop, unit, net = max(drops)
        figures[f"mirror_drop_{stage}_mv"] = drop * 1e3
        notes.append(f"{stage} mirror drop set by {unit} against {reference}: {potentials[key] * 1e3:.3f} mV"
                     f" from the reference to the {reference_net} pin, {potentials[(unit, net)] * 1e3:.3f} mV"
                     f" from the unit to the {net} pin")
    figures["mirror_drop_mv"] = max(figures[f"mirror_drop_{stage}_mv"] for stage in MIRRORS)
    return figures, notes


def return_offsets(rfi_ma, rfq_ma, cases=RETURN_CASES):
    """DC offset in mV of the I return's pin over the Q return's, each case.

    rfi_ma and rfq_ma are the currents out of the two pins. The returns
    carry stage-2 and bias currents alone, which IGC does not move.
    """
    for name, value in (("vss_rfi", rfi_ma), ("vss_rfq", rfq_ma)):
        if not (isinstance(value, (int, float)) and np.isfinite(value)):
            raise ValueError(f"no {name} pin current for the offset between the returns")
    if not cases:
        raise ValueError("no pin resistance case for the offset between the returns")
    return [(r_i, r_q, r_i * rfi_ma - r_q * rfq_ma) for r_i, r_q in cases]


def error_figures(figures, cases=RETURN_CASES):
    """Stage-2 mirror error end to end: the worse inside drop and the worst offset."""
    for name in [f"mirror_drop_{stage}_mv" for stage in STAGE2] + ["vss_rfi_current_ma", "vss_rfq_current_ma"]:
        if name not in figures:
            raise ValueError(f"the mirror error needs {name}")
    offsets = return_offsets(figures["vss_rfi_current_ma"], figures["vss_rfq_current_ma"], cases)
    inside = max(figures[f"mirror_drop_{stage}_mv"] for stage in STAGE2)
    r_i, r_q, worst = max(offsets, key=lambda case: abs(case[2]))
    result = {"return_offset_mv": abs(worst), "mirror_error_mv": inside + abs(worst)}
    notes = [f"return offset {offset:+.4f} mV with {case_i * 1e3:g} mohm on vss_rfi and {case_q * 1e3:g} mohm"
             f" on vss_rfq" for case_i, case_q, offset in offsets]
    notes.append(f"mirror error {inside:.4f} mV inside and {abs(worst):.4f} mV between the returns"
                 f" ({r_i * 1e3:g} and {r_q * 1e3:g} mohm)")
    return result, notes


def vcc_figures(potentials):
    drops = []
    for device in COLLECTOR_LOADS:
        if (device, "vcc") not in potentials:
            raise ValueError(f"no vcc terminal of {device}")
        drops.append((abs(potentials[(device, "vcc")]), device))
    drop, device = max(drops)
    return {"vcc_drop_mv": drop * 1e3}, [f"vcc drop set by {device}"]


def density_figures(solutions):
    figures, worst = {}, None
    for net, solution in solutions.items():
        ratio, where = grid.worst_density(solution)
        figures[f"density_ratio_{net}"] = ratio
        if worst is None or ratio > worst[0]:
            worst = (ratio, net, where)
    figures["density_ratio"] = worst[0]
    return figures, [f"density worst on {worst[1]}: {worst[2]}"]


def grid_figures(shapes, currents, sheet=grid.WORST, devices=()):
    """Every figure of the solved grid, and the lines that name what sets them."""
    solutions = {}
    for net in GROUNDS:
        if net in shapes["nets"] and not shapes["nets"][net]["pins"]:
            raise ValueError(f"the ground {net} has no pin in the layout")
    for net, net_shapes in shapes["nets"].items():
        net_currents = {key: value for key, value in currents.items() if key[1] == net}
        solutions[net] = grid.solve(net, net_shapes, net_currents, sheet)
    potentials = {}
    for solution in solutions.values():
        potentials.update(solution.terminals)

    figures, notes = density_figures(solutions)
    mirror, mirror_notes = mirror_figures(potentials, devices)
    vcc, vcc_notes = vcc_figures(potentials)
    figures.update(mirror)
    figures.update(vcc)
    for net in GROUNDS + ("vcc",):
        if net not in solutions:
            raise ValueError(f"the map names no terminal on {net}")
        figures[f"{net}_current_ma"] = abs(solutions[net].pin_current) * 1e3
    error, error_notes = error_figures(figures)
    figures.update(error)
    figures["grid_nodes"] = float(sum(solution.network.nodes for solution in solutions.values()))
    figures["grid_vias"] = float(sum(len(solution.network.vias) for solution in solutions.values()))
    return figures, notes + mirror_notes + error_notes + vcc_notes


# ======================================================================
# Entry
# ======================================================================

def klayout(*arguments):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise RuntimeError("PYTHON_EXE does not name KLayout's Python")
    result = subprocess.run([python, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"{Path(str(arguments[0])).name} failed: {(result.stderr or result.stdout).strip()[-400:]}")


def draw(folder):
    gds = folder / f"{CELL}.gds"
    terminals = folder / f"{CELL}.terminals.json"
    klayout(LAYOUT_SCRIPT, gds)
    for path in (gds, terminals):
        if not path.is_file():
            raise FileNotFoundError(f"the layout script wrote no {path.name}")
    return gds, terminals


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def measure(folder, gds, terminal_map, header, netlist, sheet=grid.WORST):
    folder = Path(folder)
    shapes_path = folder / "grid_shapes.json"
    klayout(SHAPES_SCRIPT, gds, terminal_map, shapes_path)
    shapes = read_json(shapes_path)
    map_terminals = [entry for net in shapes["nets"].values() for entry in net["terminals"]]
    networked = set(shapes["nets"])

    schematic = flatten(read_subckts(SCHEMATIC))
    check_emitters(map_terminals, schematic, shapes["npn_emitters"])

    copy, senses = add_senses(Path(netlist).read_text(), networked)
    if not senses:
        raise ValueError("no device terminal of the extraction sits on a mapped net")
    run = folder / "grid"
    run.mkdir(parents=True, exist_ok=True)
    (run / "core.spice").write_text(copy)
    simulate(grid_deck(header, run / "core.spice", senses), run, "grid")
    measured = read_measures((run / "grid.log").read_text(), senses)
    injected, drift = injections(senses, measured)

    extracted = [(name, model, nets) for _, name, model, nets in extracted_devices(cards(Path(netlist).read_text()))]
    device_currents = schematic_currents(schematic, extracted, injected, networked)
    currents = terminal_currents(map_terminals, device_currents, networked)
    figures, notes = grid_figures(shapes, currents, sheet, [path for path, _, _ in schematic])

    supply = abs(measured["supply"][0])
    if "vcc" in networked and abs(supply - figures["vcc_current_ma"] * 1e-3) > SUPPLY_AGREEMENT * supply:
        raise ValueError(f"the vcc source carries {supply * 1e3:.4g} mA, the sensed devices"
                         f" {figures['vcc_current_ma']:.4g} mA")
    figures["sense_drift_pct"] = drift
    return figures, notes


def main():
    try:
        folder = post.run_folder()
        header, netlist = signoff_paths()
        with ngspice_cpu("power_grid"):
            gds, terminal_map = draw(folder)
            figures, notes = measure(folder, gds, terminal_map, header, netlist)
        for note in notes:
            print(note)
        sparam.print_figures(figures)
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"power_grid failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
