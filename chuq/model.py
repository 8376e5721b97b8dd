# ----------------------------------------------------------------------
# model.py  channel model of imbalance and noise
# ----------------------------------------------------------------------
"""The channel is the hybrid in its element form cascaded with the
extracted core's four-port, simulated at the corner. The hybrid's own
netlist never enters the model, so a slip there moves the whole circuit
and not the model.
"""

import math
import os
from contextlib import contextmanager
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from chuq import irr, post, sizer, sparam

ROOT = Path(__file__).resolve().parent.parent

# Production values from python3 -m chuq.sizer: alpha, ring centre,
# high-pass T centre and low-pass pi centre in GHz.
SIZED = (0.88, 5.68, 4.73, 4.80)

BAND_START   = 4e9
BAND_STOP    = 8e9
BAND_POINTS  = 81
SPOT         = 6e9
IREF         = 100e-6
IGC          = 100e-6

# Hybrid ports in the element form, and core ports in the four-port
HYBRID_PORTS = ("p1", "p2", "p3")
HYBRID_NODES = ("rfin", "hyb_i", "hyb_q")
CORE_PORTS   = ("hyb_i", "hyb_q", "iout", "qout")

# Devices simulated for the corner's scales. The cap is a high-pass T
# cap of the sized hybrid, the resistor its drawn termination.
SCALE_CAP    = "CH"
TERMINATION  = "rppd w=10u l=1.65u"

HYBRID_SIDE  = {"hyb_i": "hyb_i_h", "hyb_q": "hyb_q_h"}
SPLIT_PINS   = ("hyb_i_h", "hyb_q_h", "hyb_i", "hyb_q")
OPEN         = 1e12
SHORT        = 1e-6

CTRL_NETLIST = ROOT / "build" / "ctrl" / "chuq_ctrl.spice"
TOP_NETLIST  = ROOT / "spice" / "chuq_top.spice"
STDCELLS     = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FAILURE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error"
                     r"|timestep too small|no such command|unable to open|^undefined parameter"
                     r"|too (few|many) parameters for subcircuit|unknown subckt|could not find", re.I | re.M)


# ======================================================================
# Element form of the hybrid
# ======================================================================

def hybrid_s(freq, cap_scale=1.0, res_scale=1.0, params=SIZED, runs=True):
    """Three-port S matrix (rfin, hyb_i, hyb_q) of the sized hybrid.

    runs=False leaves out the output runs to the core, which chuq_top
    holds and chuq_hybrid does not.
    """
    elements = sizer.production_elements(*params)
    if not runs:
        elements = [element for element in elements if not element[1].startswith("Crun")]
    return sizer.s_parameters(elements, freq, list(HYBRID_PORTS), q_inductor=sizer.Q_INDUCTOR,
                              cap_scale=cap_scale, res_scale=res_scale)


def sized_cap(params=SIZED, name=SCALE_CAP):
    return sizer.production_values(params)[name]


# ======================================================================
# Cascade
# ======================================================================

def cascade(hybrid, core):
    """Hybrid (rfin, hyb_i, hyb_q) into the core (hyb_i, hyb_q, iout, qout).

    Both are scikit-rf networks on one frequency grid. The result has the
    ports rfin, iout and qout.
    """
    from skrf.network import connect

    if hybrid.nports != 3 or core.nports != 4:
        raise ValueError(f"cascade needs a three-port hybrid and a four-port core, not {hybrid.nports} and {core.nports}")
    if len(hybrid.f) != len(core.f) or not np.allclose(hybrid.f, core.f, rtol=1e-9):
        raise ValueError("the hybrid and the core have different frequency grids")
    return connect(hybrid, 1, core, 0, num=2)


def channel_pair(s):
    """S21 and S31 of a (points, 3, 3) front-end matrix."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (3, 3):
        raise ValueError("a channel pair needs a three-port S matrix")
    return s[:, 1, 0], s[:, 2, 0]


def phase_difference_deg(model_pair, circuit_pair):
    """Largest difference of the I to Q angle between two channel pairs, wrapped."""
    model = sparam.quadrature_angle_deg(*model_pair)
    circuit = sparam.quadrature_angle_deg(*circuit_pair)
    if model.shape != circuit.shape:
        raise ValueError("the model and the circuit have different frequency grids")
    wrapped = (model - circuit + 180.0) % 360.0 - 180.0
    return float(np.max(np.abs(wrapped)))


def amplitude_difference_db(model_pair, circuit_pair):
    model = sparam.db(model_pair[0]) - sparam.db(model_pair[1])
    circuit = sparam.db(circuit_pair[0]) - sparam.db(circuit_pair[1])
    return float(np.max(np.abs(model - circuit)))


def spot_index(freq, spot=SPOT):
    index = int(np.argmin(np.abs(np.asarray(freq) - spot)))
    if abs(freq[index] - spot) > 1e6:
        raise ValueError(f"no point at {spot / 1e9:g} GHz")
    return index


def image_rejection_db(pair, index):
    """Image rejection of the pair at one point, from its own imbalance."""
    s21, s31 = pair[0][index], pair[1][index]
    amp = float(sparam.db(s21) - sparam.db(s31))
    phase = float(sparam.quadrature_angle_deg(s21, s31) - 90.0)
    return float(irr.irr_from_imbalance(amp, phase))


def available_gain(s, port):
    """Available gain from port 1 to port (0-based), other ports in 50 ohm."""
    s = np.asarray(s)
    return np.abs(s[:, port, 0]) ** 2 / (1.0 - np.abs(s[:, port, port]) ** 2)


def cascade_noise_db(core_nf_db, hybrid_gain):
    """Noise figure of a passive hybrid ahead of the core.

    The figures are referred to the simulated temperature, as the noise
    bench refers its own, and a passive block at that temperature has F
    equal to its loss, so F = F_core / G_hybrid.
    """
    if not hybrid_gain > 0 or hybrid_gain > 1.0 + 1e-9:
        raise ValueError(f"a passive hybrid has an available gain of {hybrid_gain:g}")
    return float(core_nf_db - 10.0 * math.log10(hybrid_gain))


def model_figures(model_s, circuit_s, freq, core_nf, hybrid):
    """Figures of one corner.

    model_s and circuit_s are (points, 3, 3) front-end matrices, core_nf
    the core's noise figures in dB at SPOT by output, hybrid the element
    form's (points, 3, 3) matrix.
    """
    model_pair, circuit_pair = channel_pair(model_s), channel_pair(circuit_s)
    index = spot_index(freq)
    noise = [cascade_noise_db(core_nf[name], available_gain(hybrid, port)[index])
             for name, port in (("iout", 1), ("qout", 2))]
    return {
        "phase_error_deg": phase_difference_deg(model_pair, circuit_pair),
        "amp_error_db": amplitude_difference_db(model_pair, circuit_pair),
        "amp_imbalance_db": sparam.amp_imbalance_db(*model_pair),
        "phase_imbalance_deg": sparam.phase_imbalance_deg(*model_pair),
        "irr_db": image_rejection_db(model_pair, index),
        "nf_db": max(noise),
        "circuit_phase_imbalance_deg": sparam.phase_imbalance_deg(*circuit_pair),
        "circuit_amp_imbalance_db": sparam.amp_imbalance_db(*circuit_pair),
    }


# ======================================================================
# Off-state reflection sweep
# ======================================================================
# Each amplifier input may reflect up to 0.5 with the bias off. The
# hybrid returns the two reflections to RFIN, and their phases decide
# how much of them cancels.

OFF_REFLECTION    = 0.5
REFLECTION_STEPS  = 72
RETURN_LOSS_LIMIT = 10.0


def input_reflection(s, gamma_i, gamma_q):
    """RFIN reflection of a (points, 3, 3) hybrid with loads on hyb_i and hyb_q.

    gamma_i and gamma_q broadcast against each other; the result has
    their shape followed by the points.
    """
    s = np.asarray(s)
    gamma_i, gamma_q = np.broadcast_arrays(np.asarray(gamma_i, dtype=complex), np.asarray(gamma_q, dtype=complex))
    shape = gamma_i.shape
    loads = np.zeros(shape + (1, 2, 2), dtype=complex)
    loads[..., 0, 0] = gamma_i[..., None]
    loads[..., 1, 1] = gamma_q[..., None]
    inner = np.eye(2) - s[:, 1:3, 1:3] @ loads
    waves = np.linalg.solve(inner, np.broadcast_to(s[:, 1:3, 0:1], inner.shape[:-1] + (1,)))
    return s[:, 0, 0] + (s[:, 0:1, 1:3] @ loads @ waves)[..., 0, 0]


def phase_grid(steps):
    return 2 * np.pi * np.arange(steps) / steps


def worst_return_loss(s, magnitude=OFF_REFLECTION, steps=REFLECTION_STEPS):
    """Least RFIN return loss over every phase of each load, and its point index."""
    phases = phase_grid(steps)
    reflection = np.abs(input_reflection(s, magnitude * np.exp(1j * phases)[:, None],
                                         magnitude * np.exp(1j * phases)[None, :]))
    worst = np.unravel_index(int(np.argmax(reflection)), reflection.shape)
    return float(-sparam.db(reflection[worst])), int(worst[-1])


def return_loss_by_difference(s, differences_deg, magnitude=OFF_REFLECTION, steps=REFLECTION_STEPS):
    """Least RFIN return loss over a common phase, for each phase difference of hyb_q against hyb_i."""
    phases = phase_grid(steps)
    worst = []
    for difference in np.radians(np.atleast_1d(differences_deg)):
        gamma = magnitude * np.exp(1j * phases)
        reflection = np.abs(input_reflection(s, gamma, gamma * np.exp(1j * difference)))
        worst.append(float(-sparam.db(np.max(reflection))))
    return np.array(worst)


def reflection_sweep(freq, magnitude=OFF_REFLECTION, steps=REFLECTION_STEPS,
                     caps=sizer.CAP_CORNERS, resistors=sizer.RES_CORNERS):
    """Worst RFIN return loss of the element form at each cap and resistor scale."""
    table = {}
    for cap in caps:
        for res in resistors:
            s = hybrid_s(freq, cap, res)
            independent, point = worst_return_loss(s, magnitude, steps)
            table[(cap, res)] = {
                "alone": sparam.return_loss_db(s[:, 0, 0]),
                "independent": independent,
                "independent_ghz": freq[point] / 1e9,
                "equal": float(return_loss_by_difference(s, [0.0], magnitude, steps)[0]),
            }
    return table


def tolerated_spread_deg(matrices, magnitude=OFF_REFLECTION, limit=RETURN_LOSS_LIMIT, steps=REFLECTION_STEPS,
                         widest=180):
    """Largest whole-degree phase difference, either sign, that keeps the limit for every matrix.

    None when even equal phases miss it.
    """
    differences = np.arange(-widest, widest + 1)
    worst = np.full(len(differences), np.inf)
    for s in matrices:
        worst = np.minimum(worst, return_loss_by_difference(s, differences, magnitude, steps))
    kept = None
    for spread in range(widest + 1):
        if np.min(worst[np.abs(differences) <= spread]) < limit:
            break
        kept = spread
    return kept


def print_reflection(out=sys.stdout):
    freq = np.linspace(BAND_START, BAND_STOP, BAND_POINTS)
    table = reflection_sweep(freq)
    print(f"RFIN return loss of the element form, loads of {OFF_REFLECTION:g} at hyb_i and hyb_q,"
          f" {REFLECTION_STEPS} phases each, 4 to 8 GHz", file=out)
    print("cap   res   alone_dB  any_phases_dB  at_GHz  equal_phases_dB", file=out)
    for (cap, res), row in table.items():
        print(f"{cap:4.2f}  {res:4.2f}  {row['alone']:8.2f}  {row['independent']:13.2f}  {row['independent_ghz']:6.2f}"
              f"  {row['equal']:15.2f}", file=out)
    spread = tolerated_spread_deg([hybrid_s(freq, cap, res) for cap, res in table])
    worst_any = min(row["independent"] for row in table.values())
    worst_equal = min(row["equal"] for row in table.values())
    print(f"worst with any phases {worst_any:.2f} dB, with equal phases {worst_equal:.2f} dB, against"
          f" {RETURN_LOSS_LIMIT:g} dB", file=out)
    if spread is None:
        print("no phase difference between the loads keeps the limit", file=out)
    else:
        print(f"the limit holds while the two reflections differ in phase by at most {spread} degrees", file=out)
    return table, spread


# ======================================================================
# Touchstone
# ======================================================================

def write_touchstone(freq, s, path):
    path = Path(path)
    sparam.network(freq, s, path.stem).write_touchstone(str(path.with_suffix("")))
    written = path.with_suffix(f".s{np.shape(s)[1]}p")
    if not written.is_file():
        raise OSError(f"scikit-rf wrote no {written.name}")
    return written


def read_touchstone(path, nports, points=None):
    """A scikit-rf network from a Touchstone file, checked for shape and values."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such Touchstone file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises many kinds on a bad file
        raise ValueError(f"{path}: not a Touchstone file ({error})") from None
    if network.nports != nports:
        raise ValueError(f"{path}: {network.nports} ports, expected {nports}")
    if points is not None and len(network.f) != points:
        raise ValueError(f"{path}: {len(network.f)} points, expected {points}")
    if len(network.f) == 0 or not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path}: no data or a value that is not finite")
    if not np.allclose(network.z0, sparam.Z0):
        raise ValueError(f"{path}: reference impedance is not {sparam.Z0:g} ohm")
    return network


# ======================================================================
# Decks
# ======================================================================

def top_body(path=TOP_NETLIST):
    """chuq_top's own subcircuit, without its includes."""
    text = Path(path).read_text()
    match = re.search(r"(?ims)^\.subckt\s+chuq_top\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ValueError(f"{path}: no chuq_top subcircuit")
    return match[0]


def split_top(body):
    """chuq_top as model_top, with the hybrid side of hyb_i and hyb_q renamed.

    The core keeps hyb_i and hyb_q, everything else (the hybrid and the
    runs to the core edge) moves to hyb_i_h and hyb_q_h, and all four
    become pins, so that links outside can join or part the two sides.
    """
    cards = re.sub(r"\n\+", " ", body).splitlines()
    split, cores = [], 0
    for card in cards:
        words = card.split()
        if not words or card.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            split.append(" ".join([".subckt", "model_top", *words[2:], *SPLIT_PINS]))
        elif words[0].lower() == ".ends":
            split.append(".ends model_top")
        elif words[-1] == "chuq_core":
            cores += 1
            split.append(" ".join(words))
        else:
            split.append(" ".join(HYBRID_SIDE.get(word, word) for word in words))
    if cores != 1:
        raise ValueError(f"chuq_top holds {cores} chuq_core instances, expected one")
    return "\n".join(split)


def deck_head(title, header, netlist, logic=True):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if logic:
        if not CTRL_NETLIST.is_file():
            raise FileNotFoundError(f"{CTRL_NETLIST}: no logic netlist (make ctrl)")
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise KeyError("PDK_ROOT is not set")
        lines += [f".include {CTRL_NETLIST}", f".include {Path(pdk) / STDCELLS}"]
    return lines


def scales_deck(header, netlist, side_um):
    lines = deck_head("model corner scales of cap_cmim and rppd", header, netlist, logic=False)
    lines += [
        "vcap  ncap  0  dc 0 ac 1",
        f"xcap  ncap  0  cap_cmim w={side_um:.2f}u l={side_um:.2f}u",
        "vres  nres  0  dc 0 ac 1",
        f"xres  nres  0  0  {TERMINATION}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {SPOT:.6e} {SPOT:.6e}",
        "wrdata scales.dat i(vcap) i(vres)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def front_deck(header, netlist, bias=True):
    """The whole circuit from RFIN, then the core's four-port, in one run.

    Both use one netlist, in the order of the sparam bench, so that a
    mismatch sample draws the same values for both and for that bench.
    With bias False, IREF and IGC are zero and no noise is run.
    """
    iref, igc = (IREF, IGC) if bias else (0.0, 0.0)
    lines = deck_head("model whole circuit and core four-port", header, netlist)
    lines += [
        split_top(top_body()),
        f".param iref_on={iref:g} igc_on={igc:g}",
        "* KLU breaks .noise, so the sparse solver is asked for",
        ".options sparse",
        "",
        "* supplies, select and DET as in the front-end fixture",
        "vcc    vcc    0  dc {vdd}",
        "vtst   vtest  0  dc {vtest}",
        "iiref  0  iref   dc {iref_on}",
        "iigc   0  igc    dc {igc_on}",
        "vsel0  sel0_drv  0  dc 0",
        "vsel1  sel1_drv  0  dc 0",
        "rsel0  sel0_drv  sel0  100",
        "rsel1  sel1_drv  sel1  100",
        "rdet   det  0  10meg",
        "cdet   det  0  10p",
        "xdut   rfin iout qout det vcc vtest 0 0 0 iref igc sel0 sel1 " + " ".join(SPLIT_PINS) + "  model_top",
        "",
        "* links between the hybrid and the core, shorted for the whole circuit",
        f"rlink_i  hyb_i_h  hyb_i  {SHORT:g}",
        f"rlink_q  hyb_q_h  hyb_q  {SHORT:g}",
        "",
        "* ports, the core inputs open for the whole circuit",
        "vrf  srf  0  dc 0 ac 1",
        "rrf  srf  rfin  50",
    ]
    for number, node in enumerate(CORE_PORTS, 1):
        value, noisy = (f"{OPEN:g}", "") if node.startswith("hyb") else ("50", " noisy=0")
        lines += [f"vp{number}  s{number}  0  dc 0 ac 0",
                  f"rp{number}  s{number}  {node}  {value}{noisy}"]

    spot = f"lin 1 {SPOT:.6e} {SPOT:.6e}"
    sweep = f"ac lin {BAND_POINTS} {BAND_START:.6e} {BAND_STOP:.6e}"
    probes = " ".join(f"v({node})" for node in CORE_PORTS)
    lines += [
        ".control",
        "set num_threads=1",
        "save v(rfin) v(iout) v(qout)",
        sweep,
        "wrdata circuit/port1.dat v(rfin) v(iout) v(qout)",
    ]
    if bias:
        lines += [
            "delete all",
            f"noise v(iout) vrf {spot}",
            "wrdata circuit/noise_iout.dat inoise_spectrum",
            f"noise v(qout) vrf {spot}",
            "wrdata circuit/noise_qout.dat inoise_spectrum",
        ]
    lines += [
        "",
        "* core alone: links open, every core port behind 50 ohm",
        f"alter rlink_i resistance = {OPEN:g}",
        f"alter rlink_q resistance = {OPEN:g}",
        "alter rp1 resistance = 50",
        "alter rp2 resistance = 50",
        "alter vrf ac = 0",
        f"save {probes}",
    ]
    for number in range(1, len(CORE_PORTS) + 1):
        if number > 1:
            lines.append(f"alter vp{number - 1} ac = 0")
        lines += [f"alter vp{number} ac = 1", sweep, f"wrdata core/port{number}.dat {probes}"]
    if bias:
        lines += [
            "delete all",
            f"noise v(iout) vp1 {spot}",
            "wrdata core/noise_iout.dat inoise_spectrum",
            f"noise v(qout) vp2 {spot}",
            "wrdata core/noise_qout.dat inoise_spectrum",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def hybrid_deck(header, netlist):
    """chuq_hybrid alone with three 50-ohm ports, as the hybrid bench."""
    lines = deck_head("model check of chuq_hybrid alone", header, netlist, logic=False)
    lines += ["xdut  rfin hyb_i hyb_q 0  chuq_hybrid"]
    for number, node in enumerate(HYBRID_NODES, 1):
        lines += [f"vp{number}  s{number}  0  dc 0 ac {int(number == 1)}",
                  f"rp{number}  s{number}  {node}  50"]
    probes = " ".join(f"v({node})" for node in HYBRID_NODES)
    sweep = f"ac lin {BAND_POINTS} {BAND_START:.6e} {BAND_STOP:.6e}"
    lines += [".control", "set num_threads=1", f"save {probes}"]
    for number in range(1, len(HYBRID_NODES) + 1):
        if number > 1:
            lines += [f"alter vp{number - 1} ac=0", f"alter vp{number} ac=1"]
        lines += [sweep, f"wrdata port{number}.dat {probes}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@contextmanager
def ngspice_cpu(bench):
    """Print the CPU time of every ngspice child, even when a run fails."""
    try:
        yield
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"{bench} cpu {used.ru_utime + used.ru_stime:.1f} s in ngspice")


def simulate(deck, folder, name):
    """Run one deck in its own folder. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {folder / name}.sp (exit {result.returncode})")
    found = FAILURE.search(log)
    if found:
        raise RuntimeError(f"ngspice reported '{found[0].strip()}' on {folder / name}.sp")
    return folder


# ======================================================================
# Reading the runs
# ======================================================================

def read_scales(folder, sized):
    """Cap and resistor scales of the corner against the sized values."""
    freq, current = sparam.read_wrdata(Path(folder) / "scales.dat", 2)
    if len(freq) != 1:
        raise ValueError(f"{folder}/scales.dat: expected one frequency, found {len(freq)}")
    admittance = -current[0]
    capacitance = admittance[0].imag / (2 * math.pi * freq[0])
    if not capacitance > 0 or not admittance[1].real > 0:
        raise ValueError(f"{folder}/scales.dat: cap {capacitance:g} F, resistor conductance"
                         f" {admittance[1].real:g} S")
    return capacitance / sized, 1.0 / admittance[1].real / sizer.Z0


def read_core(folder):
    freq, s = sparam.read_ports(folder, len(CORE_PORTS))
    if len(freq) != BAND_POINTS:
        raise ValueError(f"{folder}: {len(freq)} points, expected {BAND_POINTS}")
    return freq, s


def read_circuit(folder):
    freq, volts = sparam.read_wrdata(Path(folder) / "port1.dat", 3)
    if len(freq) != BAND_POINTS:
        raise ValueError(f"{folder}/port1.dat: {len(freq)} points, expected {BAND_POINTS}")
    s = np.zeros((len(freq), 3, 3), dtype=complex)
    s[:, :, 0] = 2.0 * volts - np.array([1.0, 0.0, 0.0])
    return freq, s


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise KeyError("SIGNOFF_TEMP is not set")
    return float(text)


def signoff_paths():
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise FileNotFoundError(f"{name} does not name a file")
        paths.append(Path(value))
    return paths


# ======================================================================
# One corner
# ======================================================================

def simulate_front(folder, header, netlist, bias=True):
    """Core four-port as read back from Touchstone, and the whole circuit's matrix."""
    front = Path(folder) / "front"
    for part in ("core", "circuit"):
        (front / part).mkdir(parents=True, exist_ok=True)
    simulate(front_deck(header, netlist, bias), front, "front")
    freq, core_s = read_core(front / "core")
    core = read_touchstone(write_touchstone(freq, core_s, front / "core" / "core.s4p"), 4, BAND_POINTS)
    circuit_freq, circuit_s = read_circuit(front / "circuit")
    if not np.allclose(circuit_freq, core.f, rtol=1e-9):
        raise ValueError("the circuit and the core were swept on different grids")
    return core, circuit_s


def run_corner(folder):
    header, netlist = signoff_paths()
    temp = corner_temperature()
    folder = Path(folder)
    cap_scale, res_scale = corner_scales(folder, header, netlist)
    core, circuit_s = simulate_front(folder, header, netlist)
    core_nf = post.noise_figure(folder / "front" / "core", temp)
    circuit_nf = post.noise_figure(folder / "front" / "circuit", temp)

    hybrid = hybrid_s(core.f, cap_scale, res_scale)
    channel = cascade(sparam.network(core.f, hybrid, "hybrid"), core)
    write_touchstone(channel.f, channel.s, folder / "model.s3p")
    figures = model_figures(channel.s, circuit_s, core.f,
                            {"iout": core_nf["nf_iout_db"], "qout": core_nf["nf_qout_db"]}, hybrid)
    figures["circuit_nf_db"] = circuit_nf["nf_db"]
    figures["cap_scale"] = cap_scale
    figures["res_scale"] = res_scale
    return figures


def off_figures(core_s, model_s, circuit_s):
    """Off-state figures from the core's and the two front ends' matrices."""
    core_s = np.asarray(core_s)
    reflect_i, reflect_q = core_s[:, 0, 0], core_s[:, 1, 1]
    return {
        "reflection_off": float(max(np.max(np.abs(reflect_i)), np.max(np.abs(reflect_q)))),
        "reflection_phase_difference_deg": float(np.max(np.abs(np.degrees(np.angle(reflect_q / reflect_i))))),
        "input_rl_db": sparam.return_loss_db(np.asarray(model_s)[:, 0, 0]),
        "circuit_input_rl_db": sparam.return_loss_db(np.asarray(circuit_s)[:, 0, 0]),
    }


def run_off(folder):
    """The model with both bias currents at zero, for the off-state reflection."""
    header, netlist = signoff_paths()
    cap_scale, res_scale = corner_scales(folder, header, netlist)
    core, circuit_s = simulate_front(folder, header, netlist, bias=False)
    channel = cascade(sparam.network(core.f, hybrid_s(core.f, cap_scale, res_scale), "hybrid"), core)
    return off_figures(core.s, channel.s, circuit_s)


def corner_scales(folder, header, netlist):
    sized = sized_cap()
    side = sizer.cmim_side_um(sized)
    simulate(scales_deck(header, netlist, side), Path(folder) / "scales", "scales")
    return read_scales(Path(folder) / "scales", sized)


def element_form_errors(form, simulated):
    """Largest differences between two (points, 3, 3) hybrid matrices."""
    form_pair, simulated_pair = channel_pair(form), channel_pair(simulated)
    return {
        "hybrid_phase_error_deg": phase_difference_deg(form_pair, simulated_pair),
        "hybrid_amp_error_db": amplitude_difference_db(form_pair, simulated_pair),
        "hybrid_s_error": float(np.max(np.abs(np.asarray(form) - np.asarray(simulated)))),
    }


def check_hybrid(folder):
    """The element form against chuq_hybrid simulated alone at the corner."""
    header, netlist = signoff_paths()
    cap_scale, res_scale = corner_scales(folder, header, netlist)
    simulate(hybrid_deck(header, netlist), Path(folder) / "hybrid", "hybrid")
    freq, simulated = sparam.read_ports(Path(folder) / "hybrid", 3)
    form = hybrid_s(freq, cap_scale, res_scale, runs=False)
    return element_form_errors(form, simulated)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv == ["reflection"]:
            print_reflection()
            return 0
        modes = {(): run_corner, ("hybrid",): check_hybrid, ("off",): run_off}
        if tuple(argv) not in modes:
            raise ValueError(f"unknown arguments {' '.join(argv)} (none, hybrid, off or reflection)")
        folder = post.run_folder()
        with ngspice_cpu("model"):
            figures = modes[tuple(argv)](folder)
        if not argv:
            print("nf_db is the core's .noise at 6 GHz cascaded with the hybrid element form's"
                  " available gain at the corner temperature")
        sparam.print_figures(figures)
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
