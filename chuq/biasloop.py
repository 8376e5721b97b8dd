# ----------------------------------------------------------------------
# biasloop.py  broken-loop phase margin of the helper loops
# ----------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import post, sparam
from .model import ngspice_cpu, signoff_paths, simulate

# pin net of each loop, which is also the follower gate
LOOPS = ("igc", "iref")
LEVELS = {"igc100": 100e-6, "igc10": 10e-6}
IREF = 100e-6

BREAK = "loop_break"
INJECT = "loop_inject"
HOLD_HENRY = 1e9
INJECT_FARAD = 1.0
START = 1e4
STOP = 2e10
PER_DECADE = 40

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)


# ======================================================================
# Netlist surgery
# ======================================================================

def cards(text):
    """Netlist cards with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def gate_cards(lines, net):
    """Indices of the MOS cards whose gate is net."""
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[5:] if "=" not in word), None)
        if model and MOS_MODEL.fullmatch(model) and words[2].lower() == net.lower():
            found.append(index)
    return found


def break_loop(text, net):
    """The extracted core with the follower gate on net moved to its own node.

    The gate node is held at the DC level of net through a very large
    inductor and driven in AC through a very large capacitor, so the AC
    run sees the loop opened at the gate and the DC run sees it closed.
    """
    lines = cards(text)
    found = gate_cards(lines, net)
    if len(found) != 1:
        raise ValueError(f"{len(found)} MOS gates on {net}, expected exactly one follower")
    words = lines[found[0]].split()
    words[2] = BREAK
    lines[found[0]] = " ".join(words)

    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise ValueError(f"{len(ends)} .ends cards in the core netlist, expected one")

    # The follower's gate capacitance (about 25 fF) moves off the pin with
    # the gate. On the pin it would sit across the 300 ohm zero, a pole
    # near 20 GHz, far above the crossover.
    probe = [
        f"lloop_hold {net} {BREAK} {HOLD_HENRY:g}",
        f"cloop_inject {INJECT} {BREAK} {INJECT_FARAD:g}",
        f"vloop_inject {INJECT} vss dc 0 ac 1",
    ]
    lines[ends[0]:ends[0]] = probe
    return "\n".join(lines) + "\n"


# ======================================================================
# Deck
# ======================================================================

def loop_deck(header, netlist, pin):
    lines = [
        "* bias_loop: one helper loop opened at its follower gate",
        f".include {header}",
        f".include {netlist}",
        "",
        "vcc    vcc    0      dc {vdd}",
        "vtst   vtest  0      dc {vtest}",
        f"iigc   0      igc    dc {LEVELS['igc100']:g}",
        f"iiref  0      iref   dc {IREF:g}",
        "rigc   igc    0      10meg",
        "riref  iref   0      10meg",
        "rsel0  sel0   0      100",
        "rsel1  sel1   0      100",
        "ren_i  en_i   0      1k",
        "ren_q  en_q   0      1k",
        "ren_s  en_s   0      1k",
        "ren_ib en_ib  vtest  1k",
        "ren_qb en_qb  vtest  1k",
        "ren_sb en_sb  vtest  1k",
        "rdet   det    0      10meg",
        "rin_i  hyb_i  0      50",
        "rin_q  hyb_q  0      50",
        "rl_i   iout   0      50",
        "rl_q   qout   0      50",
        "xdut   hyb_i hyb_q iout qout det vcc vtest 0 0 0 iref igc sel0 sel1",
        "+      en_i en_ib en_q en_qb en_s en_sb  chuq_core",
        "",
        ".control",
        "set num_threads=1",
    ]
    for level, current in LEVELS.items():
        lines += [
            f"alter iigc dc = {current:g}",
            f"ac dec {PER_DECADE} {START:g} {STOP:g}",
            f"wrdata {level}.dat v({pin}) v(xdut.{BREAK})",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ======================================================================
# Margin
# ======================================================================

def loop_gain(path):
    """Frequency and loop gain -v(pin) / v(gate) from a wrdata file."""
    freq, volts = sparam.read_wrdata(path, 2)
    if len(freq) < 3:
        raise ValueError(f"{path}: {len(freq)} points, too few for a crossover")
    if np.any(np.abs(volts[:, 1]) == 0):
        raise ValueError(f"{path}: the injected node carries no signal")
    return freq, -volts[:, 0] / volts[:, 1]


def margin(freq, gain):
    """(phase margin in degrees, crossover in Hz, low-frequency gain in dB).

    Where the gain crosses unity more than once, the least margin is
    returned. The phase at each crossing is wrapped into -360 to 0
    degrees, so a loop of the wrong sign reads a negative margin.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz, no crossover above it")

    # Read locally, not unwrapped from the first point. On the extracted
    # core the phase sits near -180 degrees below about 100 kHz and rises
    # to the integrator's -90 degrees by 10 MHz.
    level = np.log(magnitude)
    crossings = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if len(crossings) == 0:
        raise ValueError(f"the loop gain stays above unity up to {freq[-1]:.3g} Hz")
    margins = []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        log_freq = np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index]))
        below, above = np.angle(gain[index]), np.angle(gain[index + 1])
        above = below + (above - below + math.pi) % (2 * math.pi) - math.pi
        at = math.degrees(below + share * (above - below))
        wrapped = -((-at) % 360.0)
        margins.append((180.0 + wrapped, math.exp(log_freq)))
    worst = min(margins)
    return worst[0], worst[1], float(20.0 * np.log10(magnitude[0]))


def figures(folder):
    folder = Path(folder)
    result = {}
    for loop in LOOPS:
        for level in LEVELS:
            phase_margin, crossover, low_gain = margin(*loop_gain(folder / loop / f"{level}.dat"))
            result[f"phase_margin_{loop}_{level}_deg"] = phase_margin
            result[f"crossover_{loop}_{level}_mhz"] = crossover / 1e6
            result[f"gain_{loop}_{level}_db"] = low_gain
    return summarise(result)


def summarise(result):
    """Least margin of each loop and of both."""
    for loop in LOOPS:
        result[f"phase_margin_{loop}_deg"] = min(result[f"phase_margin_{loop}_{level}_deg"] for level in LEVELS)
    result["phase_margin_deg"] = min(result[f"phase_margin_{loop}_deg"] for loop in LOOPS)
    return result


# ======================================================================
# Entry
# ======================================================================

def run(folder):
    header, netlist = signoff_paths()
    text = netlist.read_text()
    for loop in LOOPS:
        part = Path(folder) / loop
        part.mkdir(parents=True, exist_ok=True)
        copy = part / "core.spice"
        copy.write_text(break_loop(text, loop))
        simulate(loop_deck(header, copy, loop), part, "loop")
    return figures(folder)


def main():
    try:
        folder = post.run_folder()
        with ngspice_cpu("bias_loop"):
            result = run(folder)
        sparam.print_figures(result)
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"biasloop failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
