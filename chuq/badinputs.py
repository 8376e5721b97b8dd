# ----------------------------------------------------------------------
# badinputs.py  reductions of the bad-input and overdrive benches
# ----------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import irr
from .linearity import available_dbm as dbm, plateaus, regrid
from .post import read_table, run_folder
from .sparam import Z0, print_figures

# ======================================================================
# Limits
# ======================================================================
# SOA values of the npn13G2 model card (vce_max, vbc_max, vbe_max). The
# card gives one |VBE| limit for both directions. The sg13_lv limit is
# the 1.2 V core supply with its 10 % tolerance, which the kit models do
# not check. It is held against VGS and VGD. VGB is reported apart,
# because an inverted channel keeps it off the oxide.
HBT_VCE_MAX = 1.6
HBT_VCB_MAX = 5.1
HBT_VBE_MAX = 1.6
MOS_GATE_MAX = 1.32

MAXWARNS = 500

# ======================================================================
# Bad pins
# ======================================================================

OP_NAMES = (
    "vcc", "vtest", "rep1", "rep2", "i_vcc", "i_vtest", "det",
    "iref", "igc", "sel0", "sel1", "en_i", "en_q", "en_s",
    "c1_i", "c2_i", "c1_q", "c2_q", "bias1", "bias2", "vdet",
)
CASES = ("nominal", "iref_open", "igc_open", "sel_open", "vtest_off")
REPLICA_AMPS = (3e-3, 4e-3)


def read_row(path, what, columns):
    """The single row of a one-point wrdata file, every value finite."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such {what} file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape != (1, columns):
        raise ValueError(f"{path}: shape {table.shape}, expected one row of {columns}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return table[0]


def read_op(path):
    """Named values of one operating point written by wrdata."""
    values = read_row(path, "operating-point", 2 * len(OP_NAMES))[1::2]
    return dict(zip(OP_NAMES, values))


def read_ac_point(path):
    """IOUT and QOUT phasors of a one-frequency AC run."""
    row = read_row(path, "AC", 6)
    return complex(row[1], row[2]), complex(row[4], row[5])


def case_figures(op, iout, qout):
    """Stage currents, rail figures, DET and 6 GHz gain of one case.

    The collector resistors are read from replicas at the stage currents,
    and the AC source is 1 V behind 50 ohm, so S21 = 2 V(out).
    """
    r1 = (op["vcc"] - op["rep1"]) / REPLICA_AMPS[0]
    r2 = (op["vcc"] - op["rep2"]) / REPLICA_AMPS[1]
    if not (r1 > 0 and r2 > 0):
        raise ValueError("a replica resistor reads zero or negative")
    gains = [2.0 * abs(v) for v in (iout, qout)]
    if min(gains) <= 0:
        raise ValueError("an output phasor is exactly zero")
    return {
        "stage1_i_ma": 1e3 * (op["vcc"] - op["c1_i"]) / r1,
        "stage2_i_ma": 1e3 * (op["vcc"] - op["c2_i"]) / r2,
        "stage1_q_ma": 1e3 * (op["vcc"] - op["c1_q"]) / r1,
        "stage2_q_ma": 1e3 * (op["vcc"] - op["c2_q"]) / r2,
        "rail_mw": -1e3 * op["vcc"] * op["i_vcc"],
        "vtest_ma": -1e3 * op["i_vtest"],
        "det_mv": 1e3 * op["det"],
        "sel0_mv": 1e3 * op["sel0"],
        "sel1_mv": 1e3 * op["sel1"],
        "bias1_mv": 1e3 * op["bias1"],
        "bias2_mv": 1e3 * op["bias2"],
        "vdet_mv": 1e3 * op["vdet"],
        "gain_i_db": 20.0 * math.log10(gains[0]),
        "gain_q_db": 20.0 * math.log10(gains[1]),
    }


def count_fallbacks(log_text):
    """Operating points that ngspice finished as a transient."""
    return len(re.findall(r"transient op started", log_text, flags=re.IGNORECASE))


def pins_figures(folder):
    folder = Path(folder)
    figures = {}
    for case in CASES:
        op = read_op(folder / f"op_{case}.dat")
        iout, qout = read_ac_point(folder / f"ac_{case}.dat")
        for name, value in case_figures(op, iout, qout).items():
            figures[f"{case}_{name}"] = float(value)
    log = folder / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no run log")
    figures["op_fallbacks"] = count_fallbacks(log.read_text(errors="replace"))
    return figures


# ======================================================================
# Open ground pin
# ======================================================================
# With the vss pin lifted, the current of stage 1, the bias and the
# detectors has no way out but the stage-2 returns, and vss rises until
# the stage-2 mirror hands it over.

GROUND_NAMES = ("vss", "i_vcc", "i_ret_i", "i_ret_q")
GROUND_CASES = ("grounded", "vss_open")


def ground_figures(folder, vdd):
    folder = Path(folder)
    figures = {}
    for case in GROUND_CASES:
        values = dict(zip(GROUND_NAMES, read_row(folder / f"op_{case}.dat", "operating-point",
                                                 2 * len(GROUND_NAMES))[1::2]))
        iout, qout = read_ac_point(folder / f"ac_{case}.dat")
        gains = [2.0 * abs(v) for v in (iout, qout)]
        if min(gains) <= 0:
            raise ValueError(f"{case}: an output phasor is exactly zero")
        figures[f"{case}_vss_mv"] = 1e3 * values["vss"]
        figures[f"{case}_stage2_i_ma"] = 1e3 * values["i_ret_i"]
        figures[f"{case}_stage2_q_ma"] = 1e3 * values["i_ret_q"]
        figures[f"{case}_rail_mw"] = -1e3 * vdd * values["i_vcc"]
        figures[f"{case}_gain_i_db"] = 20.0 * math.log10(gains[0])
        figures[f"{case}_gain_q_db"] = 20.0 * math.log10(gains[1])
    return figures


# ======================================================================
# Overdrive
# ======================================================================

WINDOW = 20e-9
REFERENCE = 100e-9
GAIN_TOLERANCE_DB = 0.1
PHASE_TOLERANCE_DEG = 0.5


def window_reading(time, iout, qout, env, freq, start, stop):
    """Gains (dB), amplitude imbalance (dB) and I to Q angle over whole periods."""
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if np.count_nonzero(keep) < 8:
        raise ValueError(f"no samples from {start:g} to {stop:g} s")
    level = env[keep]
    if np.ptp(level) > 1e-6 * np.max(level):
        raise ValueError(f"the drive moves inside the window from {start:g} s")
    source = 0.5 * level[0]
    i_amp = irr.one_bin(time[keep], iout[keep], freq, start)
    q_amp = irr.one_bin(time[keep], qout[keep], freq, start)
    if i_amp == 0 or q_amp == 0:
        raise ValueError(f"an output is exactly zero from {start:g} s")
    return {
        "gain_i": 20.0 * math.log10(abs(i_amp) / source),
        "gain_q": 20.0 * math.log10(abs(q_amp) / source),
        "amp": 20.0 * math.log10(abs(i_amp) / abs(q_amp)),
        "angle": math.degrees(np.angle(i_amp / q_amp)),
    }


def deviation(reading, reference):
    """Signed departures of a window from the reference, angle wrapped."""
    angle = (reading["angle"] - reference["angle"] + 180.0) % 360.0 - 180.0
    return {
        "gain_i": reading["gain_i"] - reference["gain_i"],
        "gain_q": reading["gain_q"] - reference["gain_q"],
        "amp": reading["amp"] - reference["amp"],
        "angle": angle,
    }


def settled(delta):
    return (abs(delta["gain_i"]) <= GAIN_TOLERANCE_DB and abs(delta["gain_q"]) <= GAIN_TOLERANCE_DB
            and abs(delta["amp"]) <= GAIN_TOLERANCE_DB and abs(delta["angle"]) <= PHASE_TOLERANCE_DEG)


def recovery_time(starts, deltas, release, width=WINDOW):
    """Time from release to the end of the last window outside tolerance.

    Zero when every window is inside. A record whose last window is still
    outside has not recovered, which raises.
    """
    if not deltas:
        raise ValueError("no recovery windows")
    if not settled(deltas[-1]):
        raise ValueError("the last recovery window is still outside tolerance")
    late = [start for start, delta in zip(starts, deltas) if not settled(delta)]
    return 0.0 if not late else max(late) + width - release


def drive_name(level):
    power = round(dbm(level))
    return f"m{-power}dbm" if power < 0 else f"p{power}dbm"


def overdrive_figures(time, env, freq, iout, qout, width=WINDOW, reference=REFERENCE):
    spans = plateaus(time, env)
    if len(spans) < 3:
        raise ValueError("the drive has no probe, overdrive and probe sequence")
    probe = spans[0][2]
    if abs(spans[-1][2] - probe) > 1e-6 * probe:
        raise ValueError("the record does not end on the probe level")
    first, last = spans[0], spans[-1]
    if first[1] - first[0] < 2 * reference:
        raise ValueError("the reference probe is shorter than twice its window")
    if last[1] - last[0] < 5 * width:
        raise ValueError("the recovery record is shorter than five windows")
    ref_start = first[1] - reference
    ref = window_reading(time, iout, qout, env, freq, ref_start, first[1])
    half = window_reading(time, iout, qout, env, freq, ref_start, ref_start + reference / 2)
    figures = {
        "ref_gain_i_db": ref["gain_i"],
        "ref_gain_q_db": ref["gain_q"],
        "ref_amp_imbalance_db": ref["amp"],
        "ref_iq_angle_deg": ref["angle"],
        "ref_drift_db": max(abs(d) for d in list(deviation(half, ref).values())[:3]),
    }

    # output swing and gain in the last window of every drive plateau
    for start, stop, level in spans[1:-1]:
        if stop - start < width:
            continue
        keep = (time >= stop - width) & (time <= stop)
        name = drive_name(level)
        reading = window_reading(time, iout, qout, env, freq, stop - width, stop)
        figures[f"gain_i_{name}_db"] = reading["gain_i"]
        figures[f"gain_q_{name}_db"] = reading["gain_q"]
        figures[f"swing_i_{name}_vpp"] = float(np.ptp(iout[keep]))
        figures[f"swing_q_{name}_vpp"] = float(np.ptp(qout[keep]))
    figures["max_drive_dbm"] = dbm(max(span[2] for span in spans))

    # recovery windows after the drive returns to the probe
    release = last[0]
    count = int(math.floor((last[1] - release) / width + 1e-9))
    starts = [release + k * width for k in range(count)]
    rows = []
    for start in starts:
        delta = deviation(window_reading(time, iout, qout, env, freq, start, start + width), ref)
        rows.append(delta)
    figures["first_gain_i_delta_db"] = rows[0]["gain_i"]
    figures["first_gain_q_delta_db"] = rows[0]["gain_q"]
    figures["first_amp_delta_db"] = rows[0]["amp"]
    figures["first_angle_delta_deg"] = rows[0]["angle"]
    figures["recovery_ns"] = 1e9 * recovery_time(starts, rows, release, width)
    return figures, [(start - release, row) for start, row in zip(starts, rows)]


def read_peaks(path):
    """Named maxima printed by ngspice as 'name = value'."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such peaks file")
    peaks = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([a-z0-9_]+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"{path}: unparsed line {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ValueError(f"{path}: {match.group(1)} is not finite")
        peaks[match.group(1)] = value
    if not peaks:
        raise ValueError(f"{path}: no peaks")
    return peaks


def worst(peaks, suffix):
    """Largest value among names ending in suffix, with its name."""
    picked = {name: value for name, value in peaks.items() if name.endswith(suffix)}
    if not picked:
        raise ValueError(f"no peak ends in {suffix}")
    name = max(picked, key=picked.get)
    return name[: -len(suffix)], picked[name]


def stress_figures(hbt, mos):
    figures = {}
    for suffix, limit, label in (("_vce", HBT_VCE_MAX, "vce"), ("_vcb", HBT_VCB_MAX, "vcb"),
                                 ("_vbe_rev", HBT_VBE_MAX, "vbe_rev")):
        _device, value = worst(hbt, suffix)
        figures[f"hbt_{label}_max_v"] = value
        figures[f"hbt_{label}_margin_v"] = limit - value
    gate = max(value for name, value in mos.items() if not name.endswith("_vgb"))
    figures["mos_gate_max_v"] = gate
    figures["mos_gate_margin_v"] = MOS_GATE_MAX - gate
    figures["mos_gate_bulk_max_v"] = worst(mos, "_vgb")[1]
    return figures


def soa_warnings(log_text):
    return len(re.findall(r"has exceeded", log_text))


def overdrive(folder):
    folder = Path(folder)
    time, values = read_table(folder / "tran.dat", 4)
    time = regrid(time)
    env, freq_mark, iout, qout = values.T
    freq = float(np.median(freq_mark))
    if not freq > 0 or np.ptp(freq_mark) > 1e-6 * freq:
        raise ValueError("the frequency mark is not one positive value")
    figures, rows = overdrive_figures(time, env, freq, iout, qout)
    with open(folder / "recovery.csv", "w") as out:
        out.write("after_ns,gain_i_db,gain_q_db,amp_db,angle_deg\n")
        for after, row in rows:
            out.write(f"{1e9 * after:.1f},{row['gain_i']:.4f},{row['gain_q']:.4f},"
                      f"{row['amp']:.4f},{row['angle']:.3f}\n")
    hbt = read_peaks(folder / "hbt_peaks.txt")
    mos = read_peaks(folder / "mos_peaks.txt")
    figures.update(stress_figures(hbt, mos))
    with open(folder / "stress.txt", "w") as out:
        for suffix in ("_vce", "_vcb", "_vbe_rev"):
            device, value = worst(hbt, suffix)
            out.write(f"{suffix[1:]} {device} {value:.4f}\n")
        for suffix in ("_vgs", "_vgd", "_vgb"):
            device, value = worst(mos, suffix)
            out.write(f"{suffix[1:]} {device} {value:.4f}\n")
    log = folder / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no run log")
    figures["soa_warnings"] = soa_warnings(log.read_text(errors="replace"))
    figures["soa_warnings_capped"] = int(figures["soa_warnings"] >= MAXWARNS)
    return figures


# ======================================================================
# Entry
# ======================================================================

def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m chuq.badinputs BENCH")
    folder = run_folder()
    if argv[0] == "bad_pins":
        figures = pins_figures(folder)
    elif argv[0] == "bad_ground":
        figures = ground_figures(folder, float(os.environ["SIGNOFF_VDD"]))
    elif argv[0] == "bad_overdrive":
        figures = overdrive(folder)
    else:
        raise SystemExit(f"badinputs: no bench {argv[0]}")
    print_figures(figures)


if __name__ == "__main__":
    main(sys.argv[1:])
