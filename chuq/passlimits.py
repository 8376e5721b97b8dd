# ----------------------------------------------------------------------
# passlimits.py  imbalance pass limits of the wafer screen
# ----------------------------------------------------------------------
"""Each imbalance pass limit is the specification's limit less three
parts of the corrected reading's error, each at the corner where it is
largest:

    limit = spec - r - sqrt(m^2 + n^2)

r is the residual of the harmonics table, the largest error of the
nominal die's corrected reading over the corners and band steps, with
the largest change of a transient reading when its step was halved;
m is 1.96 times the rms over the samples and band steps of each
sample's model readout error less the nominal die's at the same step
(the detector group's mismatch); n is the nominal die's 95 % noise bound
over the band steps (band_noise_amp_db, band_noise_phase_deg of det).
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import screen

SHARE_SIGMAS = 1.96
SPEC_ROWS = {"amplitude_db": "amplitude_imbalance", "phase_deg": "phase_imbalance"}


class PassLimitError(ValueError):
    """Missing or inconsistent det runs or table."""


def step_errors(figures):
    """(dB, degrees) arrays of the model readings less the S-parameters."""
    keys = [f"{step:.1f}" for step in screen.BAND_STEPS_GHZ]
    try:
        amp = [figures[f"read_amp_{key}_db"] - figures[f"sp_amp_{key}_db"] for key in keys]
        phase = [figures[f"read_phase_{key}_deg"] - figures[f"sp_phase_{key}_deg"] for key in keys]
    except KeyError as error:
        raise PassLimitError(f"figures lack {error}") from error
    return np.array(amp), np.array(phase)


def mismatch_rms(nominal, samples):
    """(dB, degrees) rms over the samples and steps of each sample's
    errors less the nominal die's."""
    if not samples:
        raise PassLimitError("no mismatch samples")
    base_amp, base_phase = step_errors(nominal)
    amp = np.array([step_errors(sample)[0] - base_amp for sample in samples])
    phase = np.array([step_errors(sample)[1] - base_phase for sample in samples])
    return float(np.sqrt(np.mean(amp ** 2))), float(np.sqrt(np.mean(phase ** 2)))


def spec_limits(path=screen.LIMITS_FILE):
    """The specification's imbalance limits, from the rows that the
    screen reads as well."""
    rows = screen.good_limits(path)
    try:
        return {key: float(rows[name]["max"]) for key, name in SPEC_ROWS.items()}
    except KeyError as error:
        raise PassLimitError(f"{path}: no max of {error}") from error


def limits(corners, residual, spec):
    """Pass limits and their parts. corners: name to (mismatch rms
    (dB, deg), noise bound (dB, deg)); residual: (dB, deg)."""
    if not corners:
        raise PassLimitError("no corner")
    result = {}
    for index, key in enumerate(("amplitude_db", "phase_deg")):
        m = SHARE_SIGMAS * max(values[0][index] for values in corners.values())
        n = max(values[1][index] for values in corners.values())
        r = float(residual[index])
        if any(not math.isfinite(value) or value < 0 for value in (m, n, r)):
            raise PassLimitError(f"{key}: parts must be finite and not negative")
        result[key] = {"mismatch": m, "noise": n, "residual": r,
                       "limit": spec[key] - r - math.hypot(m, n)}
    return result


def corner_parts(folder):
    """Mismatch rms and noise bound of each corner of a det run folder
    (OUT/spec/det, one nominal run and its samples a corner)."""
    from .detgroup import figures
    runs = sorted(path for path in Path(folder).glob("*") if path.is_dir())
    grouped = {}
    for run in runs:
        corner, _, sample = run.name.partition("_sample_")
        grouped.setdefault(corner, {"nominal": None, "samples": []})
        entry = figures(run, corner=corner)
        if sample:
            grouped[corner]["samples"].append(entry)
        else:
            grouped[corner]["nominal"] = entry
    parts = {}
    for corner, entry in grouped.items():
        if entry["nominal"] is None:
            raise PassLimitError(f"{folder}: no nominal run at {corner}")
        nominal = entry["nominal"]
        parts[corner] = (mismatch_rms(nominal, entry["samples"]),
                         (nominal["band_noise_amp_db"], nominal["band_noise_phase_deg"]))
    if not parts:
        raise PassLimitError(f"{folder}: no det runs")
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chuq.passlimits")
    parser.add_argument("folders", nargs="+", help="det run folders, OUT/spec/det")
    args = parser.parse_args(argv)
    path, table = screen.load_table()
    try:
        residual = (table["residual_amp_db"] + table["step_gap_amp_db"],
                    table["residual_phase_deg"] + table["step_gap_phase_deg"])
    except KeyError as error:
        raise PassLimitError(f"{path}: no {error}") from error
    corners = {}
    for folder in args.folders:
        corners.update(corner_parts(folder))
    for corner, (rms, noise) in sorted(corners.items()):
        print(f"{corner:<12} mismatch rms {rms[0]:.4f} dB {rms[1]:.4f} deg, noise 95 % {noise[0]:.4f} dB {noise[1]:.4f} deg")
    for key, part in limits(corners, residual, spec_limits()).items():
        print(f"{key}: limit {part['limit']:.3f} = spec - residual {part['residual']:.3f}"
              f" - rss(mismatch {part['mismatch']:.3f}, noise {part['noise']:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
