# ----------------------------------------------------------------------
# sizer.py  element sizer of the lumped quadrature hybrid
# ----------------------------------------------------------------------
"""Element values follow equations (17) to (20) of "A Novel Broadband
Microwave Lumped-Element Quadrature Hybrid MMIC" (Chen et al., IEEE
Access 2022, Section III), with every insertion phase at 45 degrees.
"""

import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from chuq import sparam

Z0 = 50.0
PHI = math.radians(45.0)
F_CENTRE = 5.6e9
Q_FREQ = 6e9
Q_INDUCTOR = 12.0

# 5.6 GHz values of Section III.A
PUBLISHED = {
    "C1": 0.57e-12,
    "L1": 4.85e-9,
    "C2": 0.17e-12,
    "L2": 1.42e-9,
    "CL": 0.24e-12,
    "LL": 1.00e-9,
    "CH": 1.37e-12,
    "LH": 2.01e-9,
}

VALUE_LIMIT_PCT = 3.0


# ======================================================================
# Equations (17) to (20)
# ======================================================================

def ring_values(freq, alpha=1.0, phi=PHI, z0=Z0):
    """Ring arm elements: C1, L1 of the high-pass unit, C2, L2 of the low-pass unit."""
    omega = 2 * math.pi * freq
    zr = alpha * math.sqrt(2.0) * z0
    return {
        "C1": 1.0 / (zr * omega * math.sin(phi)),
        "L1": zr * math.sin(phi) / ((1.0 - math.cos(phi)) * omega),
        "C2": (1.0 - math.cos(phi)) / (zr * omega * math.sin(phi)),
        "L2": zr * math.sin(phi) / omega,
    }


def phase_values(freq, phi=PHI, z0=Z0):
    """Phase network elements: CL, LL of the low-pass pi, CH, LH of the high-pass T."""
    omega = 2 * math.pi * freq
    return {
        "CL": (1.0 - math.cos(phi)) / (z0 * omega * math.sin(phi)),
        "LL": z0 * math.sin(phi) / omega,
        "CH": math.sin(phi) / (z0 * omega * (1.0 - math.cos(phi))),
        "LH": z0 / (omega * math.sin(phi)),
    }


def sized_values(freq=F_CENTRE, alpha=1.0, phase_freq=None):
    values = ring_values(freq, alpha)
    values.update(phase_values(phase_freq or freq))
    return values


def value_errors_pct(values, published=PUBLISHED):
    missing = set(published) - set(values)
    if missing:
        raise KeyError(f"no sized value for {sorted(missing)}")
    return {name: 100.0 * abs(values[name] / published[name] - 1.0) for name in published}


# ======================================================================
# Hybrid netlist
# ======================================================================
# Ring nodes in order: ra (input), rb, rc (isolated), rd. Arms ra-rb,
# rb-rc and rc-rd are two low-pass pi units (-90 degrees), arm rd-ra two
# high-pass pi units (+90 degrees). Input at ra gives rb at -90 and rd
# at +90, and rc is the null. The high-pass T sits on the low-pass arm's
# output rb and the low-pass pi on the high-pass arm's output rd, so each
# path holds one high-pass and one low-pass section and the two loss and
# phase slopes cancel. rd then leads rb by 90 degrees.

RING_NODE = {"p1": "ra", "p2": "rd", "p3": "rb", "p4": "rc"}
DEFAULT_UNITS = {"p1": None, "p2": "L", "p3": "H", "p4": None}


def hybrid_elements(ring, phase, simplified=False, wire=0.0, units=None):
    """Element list (kind, name, node a, node b, value) of the four-port hybrid.

    Ports: p1 input, p2 I (leads), p3 Q, p4 isolated. units maps a port to
    the phase unit between it and the ring ("H" high-pass T, "L" low-pass
    pi, None a plain link). simplified drops the L1 || C2 pairs at ra and
    rd, which resonate at the ring centre. wire adds a shunt capacitance at
    every ring and port node.
    """
    units = dict(DEFAULT_UNITS if units is None else units)
    c1, l1, c2, l2 = ring["C1"], ring["L1"], ring["C2"], ring["L2"]
    elements = []

    def add(kind, name, a, b, value):
        elements.append((kind, name, a, b, value))

    # low-pass arms
    for arm, (start, end) in enumerate((("ra", "rb"), ("rb", "rc"), ("rc", "rd")), 1):
        mid = f"m{arm}"
        add("L", f"L2a{arm}", start, mid, l2)
        add("L", f"L2b{arm}", mid, end, l2)
        add("C", f"C2m{arm}", mid, "0", 2 * c2)

    # high-pass arm
    add("C", "C1a", "rd", "m4", c1)
    add("C", "C1b", "m4", "ra", c1)
    add("L", "L1m", "m4", "0", l1 / 2)

    # ring node shunts
    add("C", "C2b", "rb", "0", 2 * c2)
    add("C", "C2c", "rc", "0", 2 * c2)
    if not simplified:
        add("C", "C2a", "ra", "0", c2)
        add("L", "L1a", "ra", "0", l1)
        add("C", "C2d", "rd", "0", c2)
        add("L", "L1d", "rd", "0", l1)

    # phase units
    for port, node in RING_NODE.items():
        kind = units.get(port)
        if kind == "H":
            value = phase[port] if port in phase else phase
            add("C", f"CH{port}a", node, f"t{port}", value["CH"])
            add("L", f"LH{port}", f"t{port}", "0", value["LH"])
            add("C", f"CH{port}b", f"t{port}", port, value["CH"])
        elif kind == "L":
            value = phase[port] if port in phase else phase
            add("C", f"CL{port}a", node, "0", value["CL"])
            add("L", f"LL{port}", node, port, value["LL"])
            add("C", f"CL{port}b", port, "0", value["CL"])
        elif kind is None:
            add("W", f"W{port}", node, port, 0.0)
        else:
            raise ValueError(f"unknown phase unit {kind!r} at {port}")

    if wire:
        merged = merge_wires(elements)
        nodes = {n for _k, _n, a, b, _v in merged for n in (a, b)} - {"0"}
        for node in sorted(nodes):
            add("C", f"Cw{node}", node, "0", wire)
    return elements


def merge_wires(elements):
    """Join the nodes of zero-ohm links (kind W)."""
    alias = {}

    def find(node):
        while node in alias:
            node = alias[node]
        return node

    for kind, _name, a, b, _value in elements:
        if kind == "W":
            ra, rb = find(a), find(b)
            if ra != rb:
                if rb.startswith("p"):
                    alias[ra] = rb
                else:
                    alias[rb] = ra
    return [(k, n, find(a), find(b), v) for k, n, a, b, v in elements if k != "W"]


# ======================================================================
# Nodal solver
# ======================================================================

def s_parameters(elements, freq, ports, z0=Z0, q_inductor=None, cap_scale=1.0,
                 res_scale=1.0):
    """S matrix (points, n, n) of a lumped network with ports to ground.

    q_inductor gives each inductor the series resistance of chuq_ind, fixed
    at its Q_FREQ value. cap_scale and res_scale move every C and R.
    """
    elements = merge_wires(elements)
    nodes = sorted({n for _k, _n, a, b, _v in elements for n in (a, b)} - {"0"})
    index = {node: i for i, node in enumerate(nodes)}
    for port in ports:
        if port not in index:
            raise ValueError(f"port {port} is on no element")
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    omega = 2 * np.pi * freq
    y = np.zeros((len(freq), len(nodes), len(nodes)), dtype=complex)
    for kind, _name, a, b, value in elements:
        if kind == "C":
            adm = 1j * omega * value * cap_scale
        elif kind == "L":
            series = 0.0 if q_inductor is None else 2 * np.pi * Q_FREQ * value / q_inductor
            adm = 1.0 / (series + 1j * omega * value)
        elif kind == "R":
            adm = np.full(len(freq), 1.0 / (value * res_scale), dtype=complex)
        else:
            raise ValueError(f"unknown element kind {kind}")
        for node_a, node_b, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if node_a != "0" and node_b != "0":
                y[:, index[node_a], index[node_b]] += sign * adm
    # Terminate the ports before inverting, so that a network with no
    # shunt path still has a regular matrix. S = 2 Z_t / z0 - 1.
    picks = [index[p] for p in ports]
    for pick in picks:
        y[:, pick, pick] += 1.0 / z0
    z = np.linalg.inv(y)[:, picks][:, :, picks]
    return 2.0 * z / z0 - np.eye(len(ports))[None]


# ======================================================================
# Ideal hybrid in ngspice
# ======================================================================

IDEAL_PORTS = ("p1", "p2", "p3", "p4")


def spice_elements(elements):
    lines = []
    for kind, name, a, b, value in merge_wires(elements):
        lines.append(f"{kind}{name} {a} {b} {value:.9e}")
    return lines


def port_deck(elements, port, freq):
    """Deck of run `port`: 1 V behind 50 ohm at that port, 0 V at the others."""
    lines = [f"* ideal hybrid, source at port {port}"]
    lines += spice_elements(elements)
    for number, node in enumerate(IDEAL_PORTS, 1):
        magnitude = 1 if number == port else 0
        lines.append(f"V{number} s{number} 0 dc 0 ac {magnitude}")
        lines.append(f"R{number} s{number} {node} {Z0:g}")
    probes = " ".join(f"v({node})" for node in IDEAL_PORTS)
    lines += [
        f".ac lin 1 {freq:.6e} {freq:.6e}",
        ".control",
        "run",
        f"wrdata port{port}.dat {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name):
    path = Path(folder) / name
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode})")
    text = (result.stdout + result.stderr).lower()
    if "error" in text:
        raise RuntimeError(f"ngspice reported an error on {name}")


def ideal_s_matrix(folder, freq=F_CENTRE):
    """Four-port S matrix of the ideal published hybrid at freq, from ngspice."""
    elements = hybrid_elements(ring_values(F_CENTRE), phase_values(F_CENTRE))
    for port in range(1, len(IDEAL_PORTS) + 1):
        run_ngspice(port_deck(elements, port, freq), folder, f"ideal{port}.sp")
    _scale, s = sparam.read_ports(folder, len(IDEAL_PORTS))
    return s


def ideal_figures(s):
    """Sizer figures from a (points, 4, 4) matrix at the centre frequency."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise ValueError("the ideal hybrid needs a four-port S matrix")
    s11, s21, s31, s41 = s[0, 0, 0], s[0, 1, 0], s[0, 2, 0], s[0, 3, 0]
    split = 20 * math.log10(1 / math.sqrt(2))
    return {
        "ideal_amplitude_error_db": float(max(abs(sparam.db(s21) - split), abs(sparam.db(s31) - split))),
        "ideal_phase_error_deg": float(abs(sparam.quadrature_angle_deg(s21, s31) - 90.0)),
        "ideal_match_db": float(max(sparam.db(s11), sparam.db(s41))),
    }


# ======================================================================
# Plate and wire loads
# ======================================================================
# Metal to substrate figures of the kit's Magic extraction deck (aF/um2
# and aF/um). The cap_cmim model leaves its plates to extraction, and the
# hybrid is never drawn, so its bottom plates are estimated here.

METAL5_AREA = 7.136e-18
METAL5_EDGE = 27.527e-18
TOPMETAL2_AREA = 3.233e-18
TOPMETAL2_EDGE = 31.175e-18
MIM_ENCLOSURE = 0.6


def metal_load(width_um, length_um, area=METAL5_AREA, edge=METAL5_EDGE):
    """Capacitance to substrate of a metal rectangle, in farad."""
    if width_um <= 0 or length_um <= 0:
        raise ValueError(f"no metal of {width_um} x {length_um} um")
    return area * width_um * length_um + edge * 2 * (width_um + length_um)


def cmim_side_um(capacitance):
    """Side of a square cap_cmim: 1.5 fF/um2 area and 0.04 fF/um edge."""
    area, edge = 1.5e-15, 0.04e-15
    side = (-4 * edge + math.sqrt(16 * edge**2 + 4 * area * capacitance)) / (2 * area)
    return round(side, 2)


def cmim_plate(width_um, length_um):
    """Bottom plate of a cap_cmim to substrate, in farad.

    The PCell draws the Metal5 plate 0.6 um beyond the MIM on every side.
    """
    if width_um <= 0 or length_um <= 0:
        raise ValueError(f"no MIM of {width_um} x {length_um} um")
    return metal_load(width_um + 2 * MIM_ENCLOSURE, length_um + 2 * MIM_ENCLOSURE)


def plate_loads(elements):
    """Plate loads of the series caps, one shunt C at each bottom-plate node.

    A cap element (C, name, a, b) is a cap_cmim with its top plate (PLUS) on
    a and its Metal5 plate (MINUS) on b. Shunt caps have b on ground.
    """
    loads = []
    for kind, name, a, b, value in merge_wires(elements):
        if kind == "C" and "0" not in (a, b):
            side = cmim_side_um(value)
            loads.append(("C", f"Cp{name}", b, "0", cmim_plate(side, side)))
    return loads


# ======================================================================
# Production hybrid
# ======================================================================
# The ring keeps the L1C2 removal of Section III.C, and the phase units
# are retuned against it. Capacitors move 10 % at the cap corners, the
# rppd termination about 9 % (its heads do not move), inductors not at all.
# Plate and wire loads are kit cparasitic, which follows the cap corner.

BAND = np.arange(4.0e9, 8.0e9 + 1.0, 100e6)
CAP_CORNERS = (0.9, 1.0, 1.1)
RES_CORNERS = (0.9, 1.0, 1.1)
WIRE_LOAD = 5e-15
OUTPUT_RUN = (3.0, 100.0)
AMP_REFLECTION = 0.18
REFLECTION_PHASES = 8
DETECTOR_PULL_DEG = 0.4
START = (0.9, 5.6, 4.7, 4.7)
ITERATIONS = 300

BUDGET = {"loss": 5.7, "amp": 0.60, "phase": 3.5, "input_rl": 12.0}


def output_run():
    """TopMetal2 run from a hybrid output to the core edge, in farad."""
    return metal_load(*OUTPUT_RUN, area=TOPMETAL2_AREA, edge=TOPMETAL2_EDGE)


def production_elements(alpha, ring_ghz, high_ghz, low_ghz, wire=WIRE_LOAD, plates=True):
    ring = ring_values(ring_ghz * 1e9, alpha)
    phase = {"p3": phase_values(high_ghz * 1e9), "p2": phase_values(low_ghz * 1e9)}
    elements = hybrid_elements(ring, phase, simplified=True, wire=wire)
    if plates:
        elements += plate_loads(elements)
    for port in ("p2", "p3"):
        elements.append(("C", f"Crun{port}", port, "0", output_run()))
    elements.append(("R", "Rterm", "p4", "0", Z0))
    return elements


def loaded_outputs(s, gamma):
    """Waves into equal loads of reflection gamma at ports 2 and 3, 1 in at port 1."""
    load = np.diag([0.0, gamma, gamma])
    system = np.eye(3)[None] - s @ load[None]
    waves = np.linalg.solve(system, s[:, :, 0:1])[..., 0]
    return waves[:, 1], waves[:, 2]


def corner_figures(s, target=90.0 + DETECTOR_PULL_DEG, reflection=AMP_REFLECTION):
    s21, s31 = s[:, 1, 0], s[:, 2, 0]
    angle = sparam.quadrature_angle_deg(s21, s31)
    loaded_amp = sparam.amp_imbalance_db(s21, s31)
    loaded_phase = float(np.max(np.abs(angle - target)))
    for turn in np.exp(2j * np.pi * np.arange(REFLECTION_PHASES) / REFLECTION_PHASES):
        wave_i, wave_q = loaded_outputs(s, reflection * turn)
        loaded_amp = max(loaded_amp, sparam.amp_imbalance_db(wave_i, wave_q))
        loaded_phase = max(loaded_phase, float(np.max(np.abs(sparam.quadrature_angle_deg(wave_i, wave_q) - target))))
    return {
        "loss": -sparam.gain_db(s21, s31),
        "amp": sparam.amp_imbalance_db(s21, s31),
        "phase": float(np.max(np.abs(angle - target))),
        "loaded_amp": loaded_amp,
        "loaded_phase": loaded_phase,
        "input_rl": sparam.return_loss_db(s[:, 0, 0]),
        "output_rl": min(sparam.return_loss_db(s[:, 1, 1]), sparam.return_loss_db(s[:, 2, 2])),
    }


def production_corners(params, freq=BAND):
    table = {}
    elements = production_elements(*params)
    for cap in CAP_CORNERS:
        for res in RES_CORNERS:
            s = s_parameters(elements, freq, ["p1", "p2", "p3"], q_inductor=Q_INDUCTOR,
                             cap_scale=cap, res_scale=res)
            table[(cap, res)] = corner_figures(s)
    return table


def production_cost(params):
    alpha, *freqs = params
    if not 0.6 <= alpha <= 1.2 or min(freqs) < 3.0 or max(freqs) > 9.0:
        return 1e3
    table = production_corners(params).values()
    worst = lambda key, pick=max: pick(row[key] for row in table)
    cost = max(worst("loaded_amp") / BUDGET["amp"], worst("loaded_phase") / BUDGET["phase"])
    # The loaded bound follows the output match and barely moves with the
    # unit centres, so the phase into 50 ohm is added to centre the network.
    cost += worst("phase") / BUDGET["phase"]
    cost += 0.5 * max(0.0, BUDGET["input_rl"] + 1.5 - worst("input_rl", min))
    cost += 2.0 * max(0.0, worst("loss") - (BUDGET["loss"] - 0.3))
    return cost


def size_production():
    """alpha, ring centre, high-pass and low-pass centres (GHz), rounded."""
    from scipy.optimize import minimize

    result = minimize(production_cost, START, method="Nelder-Mead",
                      options={"maxiter": ITERATIONS, "xatol": 1e-3, "fatol": 1e-4})
    alpha, ring, high, low = result.x
    return (round(alpha, 2), round(ring, 2), round(high, 2), round(low, 2))


def production_values(params):
    alpha, ring_ghz, high_ghz, low_ghz = params
    ring = ring_values(ring_ghz * 1e9, alpha)
    high = phase_values(high_ghz * 1e9)
    low = phase_values(low_ghz * 1e9)
    return {
        "C1": ring["C1"], "L1/2": ring["L1"] / 2, "2C2": 2 * ring["C2"], "L2": ring["L2"],
        "CH": high["CH"], "LH": high["LH"], "CL": low["CL"], "LL": low["LL"],
    }


# ======================================================================
# Report
# ======================================================================

def print_values(values, out):
    errors = value_errors_pct(values)
    print("element   sized      published  error %", file=out)
    for name, published in PUBLISHED.items():
        scale, unit = (1e12, "pF") if name.startswith("C") else (1e9, "nH")
        print(f"{name:<8}  {values[name] * scale:6.3f} {unit}  {published * scale:6.3f} {unit}"
              f"  {errors[name]:6.2f}", file=out)
    return max(errors.values())


def print_production(params, out):
    alpha, ring_ghz, high_ghz, low_ghz = params
    print(f"production: alpha {alpha:.2f}, ring centre {ring_ghz:.2f} GHz, high-pass T centre"
          f" {high_ghz:.2f} GHz, low-pass pi centre {low_ghz:.2f} GHz, Q {Q_INDUCTOR:g} at"
          f" {Q_FREQ / 1e9:g} GHz, wire {WIRE_LOAD * 1e15:g} fF a node, output runs"
          f" {output_run() * 1e15:.1f} fF", file=out)
    print("element   value      device", file=out)
    for name, value in production_values(params).items():
        if name.startswith(("C", "2C")):
            side = cmim_side_um(value)
            plate = f", plate {cmim_plate(side, side) * 1e15:.2f} fF" if name in ("C1", "CH") else ""
            print(f"{name:<8}  {value * 1e12:6.4f} pF  cap_cmim {side:.2f} um square{plate}", file=out)
        else:
            print(f"{name:<8}  {value * 1e9:6.4f} nH  chuq_ind lval {value * 1e9:.3f}n", file=out)
    print("cap  rppd  loss_dB  amp_dB  phase_deg  loaded_amp_dB  loaded_phase_deg  input_rl_dB"
          "  output_rl_dB", file=out)
    for (cap, res), row in production_corners(params).items():
        print(f"{cap:4.2f} {res:5.2f}  {row['loss']:7.2f}  {row['amp']:6.2f}  {row['phase']:9.2f}"
              f"  {row['loaded_amp']:13.2f}  {row['loaded_phase']:16.2f}  {row['input_rl']:11.1f}"
              f"  {row['output_rl']:12.1f}", file=out)


def main():
    out = sys.stdout
    value_error = print_values(sized_values(), out)

    folder = os.environ.get("SIGNOFF_DIR")
    scratch = None
    if not folder:
        scratch = tempfile.mkdtemp(prefix="chuq_sizer_")
        folder = scratch
    try:
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on the path")
        figures = {"value_error_pct": value_error}
        figures.update(ideal_figures(ideal_s_matrix(folder)))
        print_production(size_production(), out)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"sizer failed: {error}", file=sys.stderr)
        return 1
    finally:
        if scratch:
            shutil.rmtree(scratch, ignore_errors=True)

    # Round to 1e-6 so that a numerically exact ideal reads 0 and not a
    # 1e-13 value with no unit prefix.
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"sizer failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {round(value, 6):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
