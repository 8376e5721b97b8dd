# ----------------------------------------------------------------------
# linearity.py  core large-signal fit, front-end model and spectra
# ----------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import irr, sizer, sparam
from .post import read_table, run_folder
from .sparam import Z0, print_figures

WINDOW = 40e-9
LONG_WINDOW = 150e-9
HARMONICS = (2, 3, 4)
SPUR_GUARD = 50e6

# A plateau below this fraction of the largest drive counts as off,
# because linearize leaves a few femtovolts where a source is at zero.
OFF = 1e-6

# Production hybrid of the sizer, and the element scale at each corner.
# cap wcs raises every MIM by 10 %, which moves the band down at the slow
# corners, and res wcs raises the rppd termination by 10 %.
HYBRID = (0.88, 5.68, 4.73, 4.80)
SCALES = {
    "tt": (1.0, 1.0),
    "slow_hot": (1.1, 0.9),
    "slow_cold": (1.1, 1.1),
    "fast_cold": (0.9, 1.1),
}


# ======================================================================
# Fourier bins
# ======================================================================

def bin_amplitude(time, value, freq, start, length):
    """Complex amplitude at freq over [start, start + length).

    The window must hold whole periods of freq and uniform samples. Returns
    A with value ~ Re(A e^{j w t}).
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be equal 1-D arrays")
    if not (freq > 0 and length > 0):
        raise ValueError("frequency and length must be positive")
    cycles = freq * length
    if abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1.0):
        raise ValueError(f"{length:g} s holds {cycles:g} periods of {freq:g} Hz, not a whole number")
    step = np.diff(time)
    if len(step) < 8 or np.any(step <= 0):
        raise ValueError("too few samples, or time does not rise")
    dt = float(np.median(step))
    window = (time >= start - 1e-3 * dt) & (time < start + length - 1e-3 * dt)
    count = int(np.count_nonzero(window))
    if count < 8 or abs(count * dt - length) > 0.5 * dt:
        raise ValueError(f"the record does not cover {length:g} s from {start:g} s")
    picked = time[window]
    if np.ptp(np.diff(picked)) > 1e-6 * dt:
        raise ValueError("samples are not uniform in time")
    if not np.all(np.isfinite(value[window])):
        raise ValueError("a sample is not finite")
    return 2.0 * np.sum(value[window] * np.exp(-2j * np.pi * freq * picked)) / count


def regrid(time):
    """The uniform axis that linearize wrote, free of its printed rounding.

    wrdata prints nine digits, so late samples wander by up to 1e-4 of a
    step. The axis is rebuilt from its ends once every sample is found
    within a thousandth of a step of it.
    """
    time = np.asarray(time, float)
    if time.ndim != 1 or len(time) < 8 or not np.all(np.isfinite(time)):
        raise ValueError("the time axis is too short or not finite")
    grid = np.linspace(time[0], time[-1], len(time))
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0 or np.max(np.abs(time - grid)) > 1e-3 * step:
        raise ValueError("the time axis is not uniform")
    return grid


def dbm_of_peak(peak, load=Z0):
    """Power in dBm of a sine of this peak voltage across load."""
    if not peak > 0:
        raise ValueError("a zero amplitude has no power in dBm")
    return 10.0 * math.log10(peak ** 2 / (2.0 * load) / 1e-3)


def available_dbm(open_circuit_peak):
    return dbm_of_peak(open_circuit_peak / 2.0)


def plateaus(time, env, tolerance=1e-6):
    """(start, stop, level) of every stretch where env holds still."""
    scale = max(float(np.max(np.abs(env))), 1e-12)
    moving = np.abs(np.diff(env)) > tolerance * scale
    spans, start = [], 0
    for index in np.flatnonzero(moving):
        if index > start:
            spans.append((float(time[start]), float(time[index]), float(env[start])))
        start = index + 1
    spans.append((float(time[start]), float(time[-1]), float(env[start])))
    return [span for span in spans if span[1] > span[0]]


def read_marks(values, columns):
    """The constant frequency marks of a record, each checked."""
    marks = []
    for column in columns:
        mark = values[:, column]
        middle = float(np.median(mark))
        if not (middle > 0 and np.ptp(mark) <= 1e-6 * middle):
            raise ValueError("a frequency mark is not one positive value")
        marks.append(middle)
    return marks


# ======================================================================
# Core alone
# ======================================================================

def tone_levels(time, env, value, freq, window=WINDOW, harmonics=HARMONICS):
    """One row per driven plateau: input dBm, gain, phase, harmonics in dBc."""
    rows = []
    for start, stop, level in plateaus(time, env):
        if level <= OFF * np.max(env):
            continue
        if stop - start < 2 * window:
            raise ValueError(f"the plateau at {start:g} s is shorter than two windows")
        fund = bin_amplitude(time, value, freq, stop - window, window)
        early = bin_amplitude(time, value, freq, stop - window, window / 2)
        late = bin_amplitude(time, value, freq, stop - window / 2, window / 2)
        if fund == 0:
            raise ValueError(f"no output at {freq:g} Hz from {start:g} s")
        gain = fund / (level / 2.0)
        row = {
            "pin_dbm": available_dbm(level),
            "gain_db": 20.0 * math.log10(abs(gain)),
            "phase_deg": math.degrees(np.angle(gain)),
            "pout_dbm": dbm_of_peak(abs(fund)),
            "drift_db": 20.0 * math.log10(abs(late) / abs(early)),
        }
        for order in harmonics:
            part = abs(bin_amplitude(time, value, order * freq, stop - window, window))
            row[f"h{order}_dbc"] = 20.0 * math.log10(max(part, 1e-300) / abs(fund))
        rows.append(row)
    if len(rows) < 3:
        raise ValueError("fewer than three driven levels")
    if any(b["pin_dbm"] <= a["pin_dbm"] for a, b in zip(rows, rows[1:])):
        raise ValueError("the input levels do not rise")
    return rows


def two_tone_levels(time, env2, value, freq, spacing, window=WINDOW):
    """Input IP3 at every two-tone plateau, from the mean tone and IM3 levels."""
    rows = []
    for start, stop, level in plateaus(time, env2):
        if level <= OFF * np.max(env2):
            continue
        if stop - start < 2 * window:
            raise ValueError(f"the two-tone plateau at {start:g} s is shorter than two windows")
        parts = [abs(bin_amplitude(time, value, f, stop - window, window))
                 for f in (freq - spacing, freq + spacing, freq - 3 * spacing, freq + 3 * spacing)]
        tone, im3 = 0.5 * (parts[0] + parts[1]), 0.5 * (parts[2] + parts[3])
        if tone == 0 or im3 == 0:
            raise ValueError(f"a tone or an IM3 product is exactly zero at {start:g} s")
        pin = available_dbm(level)
        rejection = 20.0 * math.log10(tone / im3)
        rows.append({"pin_dbm": pin, "im3_dbc": -rejection, "iip3_dbm": pin + rejection / 2.0,
                     "im3_dbm": dbm_of_peak(im3)})
    if not rows:
        raise ValueError("no two-tone plateau")
    return rows


def compression_point(rows, drop=1.0, reference=None):
    """Input dBm where the gain first falls drop dB below the reference.

    The reference is the first level's gain unless given. Interpolated
    linearly between levels. Raises if the sweep never gets there.
    """
    if reference is None:
        reference = rows[0]["gain_db"]
    if reference - rows[0]["gain_db"] >= drop:
        raise ValueError("the first level is already compressed past the drop")
    for a, b in zip(rows, rows[1:]):
        fall_a, fall_b = reference - a["gain_db"], reference - b["gain_db"]
        if fall_a < drop <= fall_b:
            return a["pin_dbm"] + (drop - fall_a) * (b["pin_dbm"] - a["pin_dbm"]) / (fall_b - fall_a)
    raise ValueError(f"the gain never falls {drop:g} dB over the sweep")


def write_rows(path, rows):
    keys = list(rows[0])
    with open(path, "w") as out:
        out.write(",".join(keys) + "\n")
        for row in rows:
            out.write(",".join(f"{row[key]:.6g}" for key in keys) + "\n")


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows")
    keys = lines[0].split(",")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        if len(words) != len(keys):
            raise ValueError(f"{path}:{number}: {len(words)} fields, expected {len(keys)}")
        try:
            row = {key: float(word) for key, word in zip(keys, words)}
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
        if not all(math.isfinite(v) for v in row.values()):
            raise ValueError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    return rows


def core_figures(folder):
    folder = Path(folder)
    time, values = read_table(folder / "tran.dat", 5)
    time = regrid(time)
    freq, spacing = read_marks(values, (2, 3))
    env, env2, iout = values[:, 0], values[:, 1], values[:, 4]
    steady = np.r_[True, (np.diff(env) == 0) & (np.diff(env2) == 0)]
    if np.any((env > OFF * np.max(env)) & (env2 > OFF * np.max(env2)) & steady):
        raise ValueError("the single tone and the two tones overlap")
    rows = tone_levels(time, env, iout, freq)
    pairs = two_tone_levels(time, env2, iout, freq, spacing)
    write_rows(folder / "core_tone.csv", rows)
    write_rows(folder / "core_two_tone.csv", pairs)
    figures = {
        "freq_ghz": freq / 1e9,
        "gain_small_db": rows[0]["gain_db"],
        "ip1db_dbm": compression_point(rows),
        "iip3_dbm": pairs[0]["iip3_dbm"],
        "largest_drift_db": max(abs(row["drift_db"]) for row in rows),
    }
    if len(pairs) > 1:
        rise = pairs[-1]["pin_dbm"] - pairs[0]["pin_dbm"]
        figures["im3_slope"] = (pairs[-1]["im3_dbm"] - pairs[0]["im3_dbm"]) / rise
        figures["iip3_high_dbm"] = pairs[-1]["iip3_dbm"]
    return figures


# ======================================================================
# Whole circuit
# ======================================================================

def spectrum(time, value, freq, start, length, top):
    """Bins of 1/length from DC to top, as peak volts and frequencies."""
    step = float(np.median(np.diff(time)))
    window = (time >= start - 1e-3 * step) & (time < start + length - 1e-3 * step)
    count = int(np.count_nonzero(window))
    if abs(count * step - length) > 0.5 * step:
        raise ValueError("the record does not cover the spectral window")
    if top >= 0.5 / step:
        raise ValueError("the top frequency is above half the sample rate")
    bins = 2.0 * np.abs(np.fft.rfft(value[window])) / count
    freqs = np.fft.rfftfreq(count, step)
    keep = freqs <= top * (1 + 1e-9)
    return freqs[keep], bins[keep]


def spur_figures(freqs, bins, freq, guard=SPUR_GUARD):
    """Harmonics in dBc and the largest other bin, DC and guard bands left out."""
    fund_index = int(np.argmin(np.abs(freqs - freq)))
    fund = bins[fund_index]
    if fund == 0 or abs(freqs[fund_index] - freq) > 1e-6 * freq:
        raise ValueError("the fundamental is not on a bin")
    figures = {}
    near = np.zeros(len(freqs), bool)
    for order in range(1, int(freqs[-1] / freq + 1e-9) + 1):
        index = int(np.argmin(np.abs(freqs - order * freq)))
        if order > 1:
            figures[f"h{order}_dbc"] = 20.0 * math.log10(max(bins[index], 1e-300) / fund)
        near |= np.abs(freqs - order * freq) <= guard
    near |= freqs <= guard
    others = np.where(near, 0.0, bins)
    worst = int(np.argmax(others))
    figures["spur_dbc"] = 20.0 * math.log10(max(others[worst], 1e-300) / fund)
    figures["spur_ghz"] = freqs[worst] / 1e9
    skirt = np.abs(freqs - freq) <= guard
    skirt[fund_index] = False
    figures["skirt_dbc"] = 20.0 * math.log10(max(float(np.max(bins[skirt])), 1e-300) / fund)
    return figures


def top_figures(folder):
    folder = Path(folder)
    time, values = read_table(folder / "tran.dat", 4)
    time = regrid(time)
    (freq,) = read_marks(values, (1,))
    env, iout, qout = values[:, 0], values[:, 2], values[:, 3]
    ac_freq, phasors = sparam.read_wrdata(folder / "ac6.dat", 2)
    if len(ac_freq) != 1 or abs(ac_freq[0] - freq) > 1e-6 * freq:
        raise ValueError("ac6.dat is not one point at the tone frequency")
    figures = {}
    for column, (name, value) in enumerate((("i", iout), ("q", qout))):
        rows = tone_levels(time, env, value, freq)
        write_rows(folder / f"top_tone_{name}.csv", rows)
        small = float(sparam.db(2.0 * phasors[0, column]))
        figures[f"gain_ac_{name}_db"] = small
        figures[f"gain_first_{name}_db"] = rows[0]["gain_db"]
        figures[f"ip1db_{name}_dbm"] = compression_point(rows, reference=small)
        first = plateaus(time, env)[0]
        if first[1] - first[0] < LONG_WINDOW:
            raise ValueError("the first plateau is shorter than the long window")
        freqs, bins = spectrum(time, value, freq, first[1] - LONG_WINDOW, LONG_WINDOW, 4 * freq)
        for key, number in spur_figures(freqs, bins, freq).items():
            figures[f"{key}_{name}"] = number
        figures[f"long_pin_{name}_dbm"] = available_dbm(first[2])
    first = plateaus(time, env)[0]
    amps = [bin_amplitude(time, value, freq, first[1] - LONG_WINDOW, LONG_WINDOW) for value in (iout, qout)]
    figures["long_irr_db"] = float(irr.image_rejection_db(*amps))
    return figures


# ======================================================================
# Front-end model
# ======================================================================

def hybrid_paths(freq, corner="tt"):
    """Through gains (linear magnitude) from RFIN to hyb_i and hyb_q."""
    if corner not in SCALES:
        raise ValueError(f"no element scale for corner {corner}")
    cap, res = SCALES[corner]
    elements = sizer.production_elements(*HYBRID)
    s = sizer.s_parameters(elements, np.atleast_1d(freq), ["p1", "p2", "p3"],
                           q_inductor=sizer.Q_INDUCTOR, cap_scale=cap, res_scale=res)
    return np.abs(s[:, 1, 0]), np.abs(s[:, 2, 0])


def interpolate(rows, key, pin):
    """A column at input pin, flat below the first level, refused above the last."""
    pins = [row["pin_dbm"] for row in rows]
    if pin > pins[-1] + 1e-9:
        raise ValueError(f"{pin:.2f} dBm is above the fitted range")
    if pin <= pins[0]:
        return rows[0][key]
    return float(np.interp(pin, pins, [row[key] for row in rows]))


def front_end(core_rows, core_pairs, through_i, through_q):
    """Front-end figures from the core curve and the two hybrid paths.

    The channel with less hybrid loss compresses first, so each input
    figure is the core's plus the smaller of the two losses.
    """
    loss = min(-20.0 * math.log10(through_i), -20.0 * math.log10(through_q))
    return {
        "ip1db_dbm": compression_point(core_rows) + loss,
        "iip3_dbm": core_pairs[0]["iip3_dbm"] + loss,
        "hybrid_loss_db": loss,
    }


def model_gain(core_rows, through, pin):
    loss = -20.0 * math.log10(through)
    return interpolate(core_rows, "gain_db", pin - loss) - loss


def model_figures(core_folders, top_folder=None, corner="tt"):
    figures = {}
    for folder in core_folders:
        folder = Path(folder)
        rows = read_rows(folder / "core_tone.csv")
        pairs = read_rows(folder / "core_two_tone.csv")
        freq = 1e9 * post_figures(folder)["freq_ghz"]
        through_i, through_q = (float(v[0]) for v in hybrid_paths(freq, corner))
        tag = f"{freq / 1e9:g}g"
        for key, value in front_end(rows, pairs, through_i, through_q).items():
            figures[f"{key}_{tag}"] = value
        if top_folder is not None and abs(freq - 6e9) < 1:
            figures.update(check_against_top(rows, through_i, through_q, Path(top_folder)))
    return figures


def post_figures(folder):
    """Figures that a run's post printed to its post.log."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no post log")
    figures = {}
    for line in log.read_text().splitlines():
        words = line.split(" = ")
        if len(words) == 2 and words[0].strip().isidentifier():
            value = float(words[1])
            if not math.isfinite(value):
                raise ValueError(f"{log}: {words[0]} is not finite")
            figures[words[0].strip()] = value
    if not figures:
        raise ValueError(f"{log}: no figures")
    return figures


def level_tag(pin):
    power = round(pin)
    return f"m{-power}dbm" if power < 0 else f"p{power}dbm"


def check_against_top(core_rows, through_i, through_q, top_folder):
    """Model gain less whole-circuit gain at every level the model covers."""
    figures = {}
    for name, through in (("i", through_i), ("q", through_q)):
        top = read_rows(top_folder / f"top_tone_{name}.csv")
        for row in top:
            try:
                model = model_gain(core_rows, through, row["pin_dbm"])
            except ValueError:
                continue
            tag = level_tag(row["pin_dbm"])
            figures[f"model_gain_{name}_{tag}_db"] = model
            figures[f"gain_error_{name}_{tag}_db"] = model - row["gain_db"]
        measured = post_figures(top_folder)
        for key, value in model_spectrum(core_rows, through, top[0]["pin_dbm"]).items():
            figures[f"model_{key}_{name}"] = value
            figures[f"spectrum_error_{key}_{name}"] = value - measured[f"{key}_{name}"]
    return figures


def model_spectrum(core_rows, through, pin):
    """Harmonics in dBc at the core output for pin at RFIN."""
    loss = -20.0 * math.log10(through)
    return {f"h{order}_dbc": interpolate(core_rows, f"h{order}_dbc", pin - loss) for order in HARMONICS}


# ======================================================================
# Image rejection over the band
# ======================================================================

def band_rejection(s):
    """Amplitude and phase imbalance and image rejection at every point."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (3, 3):
        raise ValueError("image rejection needs a three-port S matrix")
    s21, s31 = s[:, 1, 0], s[:, 2, 0]
    if np.any(s21 == 0) or np.any(s31 == 0):
        raise ValueError("an output is exactly zero")
    amp = sparam.db(s21) - sparam.db(s31)
    phase = sparam.quadrature_angle_deg(s21, s31) - 90.0
    return amp, phase, irr.irr_from_imbalance(amp, phase)


def irr_figures(folder):
    freq, s = sparam.read_ports(folder, 3)
    amp, phase, rejection = band_rejection(s)
    with open(Path(folder) / "irr_band.csv", "w") as out:
        out.write("freq_ghz,amp_db,phase_deg,irr_db\n")
        for row in zip(freq / 1e9, amp, phase, rejection):
            out.write(",".join(f"{v:.5g}" for v in row) + "\n")
    worst = int(np.argmin(rejection))
    return {"irr_min_db": float(rejection[worst]), "irr_min_ghz": float(freq[worst] / 1e9),
            "irr_6g_db": float(np.interp(6e9, freq, rejection))}


# ======================================================================
# Entry
# ======================================================================

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m chuq.linearity")
    parser.add_argument("what", choices=("lin_core", "lin_top", "model", "irr"))
    parser.add_argument("folders", nargs="*", type=Path)
    parser.add_argument("--top", type=Path)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    if args.what == "lin_core":
        figures = core_figures(run_folder())
    elif args.what == "lin_top":
        figures = top_figures(run_folder())
    elif args.what == "model":
        if not args.folders:
            raise SystemExit("model: name the lin_core run folders")
        figures = model_figures(args.folders, args.top, args.corner)
    else:
        if len(args.folders) != 1:
            raise SystemExit("irr: name one sparam run folder")
        figures = irr_figures(args.folders[0])
    print_figures(figures)


if __name__ == "__main__":
    main(sys.argv[1:])
