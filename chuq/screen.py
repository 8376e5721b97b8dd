# ----------------------------------------------------------------------
# screen.py  wafer screen of the imbalance over the band
# ----------------------------------------------------------------------
"""Each detector reads the mean square of its gate-source voltage, so a
corrected reading at another frequency is the one measured at the
calibration drive scaled by the square of the AC gate-source voltage:

    P_X(f) = P_X(cal) * |L g_X(f)|^2 / |g_X(cal)|^2

with g_X(f) the gate-source voltage per volt of EMF at RFIN and L the
EMF of the test level. The screen passes a die when the imbalance that
these readings give lies within the pass limits at every band step.
"""

import math
import tomllib
from pathlib import Path

import numpy as np

from . import meternoise, readout, sparam

CODES = readout.CODES

# Procedure band steps and test level (EMF peak behind 50 ohm at -20 dBm)
BAND_STEPS_GHZ = tuple(4.0 + 0.5 * step for step in range(9))
TEST_EMF = 63.25e-3

# Readings of RFIN-driven transients less det's readings at each band
# step, by corner, and the procedure's correction table (make band-check)
HARMONICS_FILE = Path(__file__).resolve().parent / "band_harmonics.toml"

# Rows of the specification that a die must meet to count as good
LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "chuq.limits.toml"
GOOD_ROWS = ("gain", "amplitude_imbalance", "phase_imbalance", "input_return_loss_on")


class ScreenError(ValueError):
    """Bad band, calibration or limit input."""


def _codes(name, values):
    if set(values) != set(CODES):
        raise ScreenError(f"{name}: needs exactly the codes {', '.join(CODES)}")
    return values


def band_powers(cal_powers, cal_gates, band_gates, level=TEST_EMF):
    """Corrected readings of each code at every band frequency.

    cal_powers: corrected reading of each code at the calibration drive.
    cal_gates: complex gate-source voltage of each code at that drive.
    band_gates: code to an array of complex gate-source voltages per volt
    of EMF at RFIN, one a band frequency.
    """
    _codes("cal_powers", cal_powers)
    _codes("cal_gates", cal_gates)
    _codes("band_gates", band_gates)
    if not level > 0:
        raise ScreenError(f"level {level!r} must be positive")
    powers = {}
    for code in CODES:
        power = float(cal_powers[code])
        gate = abs(complex(cal_gates[code]))
        band = np.abs(np.asarray(band_gates[code], dtype=complex))
        if not math.isfinite(power) or power <= 0:
            raise ScreenError(f"cal_powers[{code}] = {power!r} is not a positive reading")
        if gate == 0 or not math.isfinite(gate):
            raise ScreenError(f"cal_gates[{code}] is zero or not finite")
        if band.ndim != 1 or len(band) < 1 or not np.all(np.isfinite(band)):
            raise ScreenError(f"band_gates[{code}] must be a finite list of voltages")
        powers[code] = power * (level * band / gate) ** 2
    if len({len(values) for values in powers.values()}) != 1:
        raise ScreenError("band_gates: the codes hold different numbers of frequencies")
    return powers


def band_imbalance(powers):
    """(amplitude dB, phase degrees) arrays from band_powers; nan where
    a reading gives no imbalance."""
    _codes("powers", powers)
    return meternoise.imbalance(powers["i"], powers["q"], powers["s"])


def passes(amp_db, phase_deg, limits):
    """True where both imbalances lie within the pass limits."""
    amp_limit, phase_limit = float(limits["amplitude_db"]), float(limits["phase_deg"])
    amp_db, phase_deg = np.asarray(amp_db, dtype=float), np.asarray(phase_deg, dtype=float)
    with np.errstate(invalid="ignore"):
        return (np.abs(amp_db) <= amp_limit) & (np.abs(phase_deg) <= phase_limit)


def _drawn_imbalance(powers, sigmas, draws, seed):
    """(amplitude dB, phase degrees), one row a band step and one column
    a draw: each step read anew with the sigma of each code."""
    _codes("powers", powers)
    spreads = {code: float(sigmas[code]) for code in _codes("sigmas", sigmas)}
    if any(not math.isfinite(value) or value < 0 for value in spreads.values()):
        raise ScreenError("sigmas must be finite and not negative")
    if int(draws) < 1:
        raise ScreenError("draws must be at least 1")
    rng = np.random.default_rng(int(seed))
    drawn = {code: np.asarray(powers[code], dtype=float)[:, None]
             + spreads[code] * rng.standard_normal((len(powers[code]), int(draws))) for code in CODES}
    return meternoise.imbalance(drawn["i"], drawn["q"], drawn["s"])


def band_pass_share(powers, sigmas, limits, draws, seed, shift=(0.0, 0.0)):
    """Percent of noise draws in which the die passes at every band step.

    shift (dB, degrees), a number or one a step, is added to every drawn
    imbalance before the limits are applied.
    """
    amp_db, phase_deg = _drawn_imbalance(powers, sigmas, draws, seed)
    amp_shift, phase_shift = (np.broadcast_to(np.asarray(value, dtype=float), (len(amp_db),))[:, None]
                              for value in shift)
    every = np.all(passes(amp_db + amp_shift, phase_deg + phase_shift, limits), axis=0)
    return 100.0 * np.count_nonzero(every) / int(draws)


def noise_error_bound(powers, sigmas, draws, seed, share=0.95):
    """(dB, degrees): the largest over the band steps of the share bound
    of the noisy imbalance less the noise-free one."""
    amp_clean, phase_clean = band_imbalance(powers)
    amp_db, phase_deg = _drawn_imbalance(powers, sigmas, draws, seed)
    amp_bounds = [meternoise.error_bound(np.nan_to_num(row - clean, nan=np.inf), share)
                  for row, clean in zip(amp_db, amp_clean)]
    phase_bounds = [meternoise.error_bound(np.nan_to_num(row - clean, nan=np.inf), share)
                    for row, clean in zip(phase_deg, phase_clean)]
    return max(amp_bounds), max(phase_bounds)


def load_table(path=None):
    """The harmonics table as a dict, from HARMONICS_FILE unless given."""
    path = Path(HARMONICS_FILE if path is None else path)
    if not path.is_file():
        raise ScreenError(f"{path}: no band harmonics table; make band-check writes it")
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ScreenError(f"{path}: {error}") from error


def _step_values(path, part, key, name):
    """One finite number a band step from part[key] of the table."""
    values = np.asarray(part.get(key, []), dtype=float)
    if values.shape != (len(BAND_STEPS_GHZ),) or not np.all(np.isfinite(values)):
        raise ScreenError(f"{path}: {key} of {name} is not one number a step")
    return values


def _band_table(path=None):
    """The harmonics table, its steps checked against the band steps."""
    path, table = load_table(path)
    steps = table.get("steps_ghz")
    if steps is None or np.shape(steps) != (len(BAND_STEPS_GHZ),) \
            or not np.allclose(steps, BAND_STEPS_GHZ, rtol=0, atol=1e-9):
        raise ScreenError(f"{path}: steps_ghz must be the band steps {BAND_STEPS_GHZ}")
    return path, table


def _pair(path, part, name):
    """(dB, degrees) arrays, one number a band step, of one table part."""
    return tuple(_step_values(path, part, key, name) for key in ("amp_db", "phase_deg"))


def harmonics(corner, path=None):
    """(shift dB, shift degrees, correction dB, correction degrees), one
    a band step: the corner's RFIN-driven readings less det's, and the
    table that the wafer test procedure takes off each reading."""
    path, table = _band_table(path)
    corners = table.get("corner", {})
    if corner not in corners:
        raise ScreenError(f"{path}: no band harmonics at corner {corner!r}; run make band-check there")
    return _pair(path, corners[corner], repr(corner)) + _pair(path, table.get("correction", {}), "correction")


def reading_shift(corner, amp_db, phase_deg, path=None):
    """(dB, degrees) a step to add to det's model readings for the
    corrected readings of the procedure, and whether the corner is in the
    table. At a corner in the table that is its harmonic shift less the
    correction. At any other corner it is the mean shift less the
    correction, each reading moved the shift's spread further from zero,
    the worst that the table's corners allow."""
    path, table = _band_table(path)
    if corner in table.get("corner", {}):
        shift_amp, shift_phase, fix_amp, fix_phase = harmonics(corner, path)
        return shift_amp - fix_amp, shift_phase - fix_phase, True
    spreads = [table.get(key) for key in ("shift_residual_amp_db", "shift_residual_phase_deg")]
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0 for value in spreads):
        raise ScreenError(f"{path}: shift_residual_amp_db and shift_residual_phase_deg must be numbers not under zero")
    mean_amp, mean_phase = _pair(path, table.get("mean_shift", {}), "mean_shift")
    fix_amp, fix_phase = _pair(path, table.get("correction", {}), "correction")
    shift_amp, shift_phase = mean_amp - fix_amp, mean_phase - fix_phase
    sign = lambda values: np.where(np.asarray(values, dtype=float) < 0, -1.0, 1.0)
    return (shift_amp + sign(amp_db + shift_amp) * spreads[0],
            shift_phase + sign(phase_deg + shift_phase) * spreads[1], False)


def correction_at(step_ghz, path=None):
    """(dB, degrees) of the procedure's correction at one band step."""
    path, table = _band_table(path)
    matches = [index for index, step in enumerate(BAND_STEPS_GHZ) if abs(step - step_ghz) < 1e-9]
    if len(matches) != 1:
        raise ScreenError(f"{path}: no single correction at {step_ghz:g} GHz")
    fix_amp, fix_phase = _pair(path, table.get("correction", {}), "correction")
    return float(fix_amp[matches[0]]), float(fix_phase[matches[0]])


# ======================================================================
# Band data of the det bench
# ======================================================================

def band_indices(freq, steps_ghz=BAND_STEPS_GHZ):
    """Index of each band step in a frequency list, which must hold it."""
    freq = np.asarray(freq, dtype=float)
    found = []
    for step in steps_ghz:
        index = int(np.argmin(np.abs(freq - step * 1e9)))
        if abs(freq[index] - step * 1e9) > 1e3:
            raise ScreenError(f"the band data hold no point at {step:g} GHz")
        found.append(index)
    return found


def front_end(path):
    """(freq, s11, s21, s31) of the whole circuit from RFIN at 1 V of EMF."""
    freq, volts = sparam.read_wrdata(path, 3)
    return freq, 2.0 * volts[:, 0] - 1.0, 2.0 * volts[:, 1], 2.0 * volts[:, 2]


def gates(path, points=None):
    """Code to complex gate-source voltages from a wrdata file of three."""
    freq, volts = sparam.read_wrdata(path, 3)
    if points is not None and len(freq) != points:
        raise ScreenError(f"{path}: {len(freq)} frequencies, expected {points}")
    return freq, {code: volts[:, index] for index, code in enumerate(CODES)}


def good_limits(path=LIMITS_FILE):
    """The bounds of GOOD_ROWS from the specification's limits file."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    missing = [name for name in GOOD_ROWS if name not in rows]
    if missing:
        raise ScreenError(f"{path}: no row {', '.join(missing)}")
    return {name: rows[name] for name in GOOD_ROWS}


def meets_rows(s11, s21, s31, rows):
    """True when the whole circuit's band S-parameters meet every one of
    the GOOD_ROWS: gain, both imbalances and the input return loss."""
    measured = {
        "gain": sparam.gain_db(s21, s31),
        "amplitude_imbalance": sparam.amp_imbalance_db(s21, s31),
        "phase_imbalance": sparam.phase_imbalance_deg(s21, s31),
        "input_return_loss_on": sparam.return_loss_db(s11),
    }
    for name, value in measured.items():
        row = rows[name]
        if "min" in row and value < row["min"]:
            return False
        if "max" in row and value > row["max"]:
            return False
    return True


# ======================================================================
# Summary of det runs
# ======================================================================

def summary(folder):
    """Per corner of a det run folder: samples, samples that meet the
    rows, mean pass share of the samples and the nominal die's pass
    share, from each run's post.log."""
    from .detgroup import figures as det_figures
    runs = sorted(path for path in Path(folder).glob("*") if path.is_dir())
    if not runs:
        raise ScreenError(f"{folder}: no det runs")
    table = {}
    for run in runs:
        corner, _, sample = run.name.partition("_sample_")
        figures = det_figures(run, corner=corner.partition("_tmax_")[0])
        row = table.setdefault(corner, {"samples": 0, "good": 0, "share": 0.0, "nominal": None,
                                        "worst_read_deg": 0.0})
        if sample:
            row["samples"] += 1
            row["good"] += int(figures["meets_rows"])
            row["share"] += figures["good_pass_share"]
            row["worst_read_deg"] = max(row["worst_read_deg"], figures["band_read_phase_deg"])
        else:
            row["nominal"] = figures["band_pass_pct"]
    for row in table.values():
        row["share"] = row["share"] / row["samples"] if row["samples"] else float("nan")
    return table


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m chuq.screen")
    parser.add_argument("folder", help="a det run folder, OUT/spec/det")
    args = parser.parse_args(argv)
    print(f"{'corner':<16} {'samples':>7} {'good':>5} {'mean share':>10} {'worst read':>10} {'nominal %':>9}")
    for corner, row in summary(args.folder).items():
        nominal = "" if row["nominal"] is None else f"{row['nominal']:.2f}"
        print(f"{corner:<16} {row['samples']:>7} {row['good']:>5} {row['share']:>10.3f} "
              f"{row['worst_read_deg']:>10.2f} {nominal:>9}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
