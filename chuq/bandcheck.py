# ----------------------------------------------------------------------
# bandcheck.py  band screen readings against RFIN-driven transients
# ----------------------------------------------------------------------
"""At each band step, det's nominal run gives the imbalance that the
detectors read at the pin drive scaled by the band AC, and band_check
reads it from an RFIN-driven transient of the whole circuit, where the
amplifiers' harmonics reach the detectors as well. The transient less
det is the harmonic shift that det adds to every sample's readings at
that corner. The transient less the S-parameters is the nominal die's
readout error: its mean over the corners is the correction that the
wafer test procedure takes off each band reading, and its largest
departure from that mean is the residual that the pass limits leave
room for."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import detgroup, screen


class BandCheckError(ValueError):
    """Missing or inconsistent runs."""


def step_of(run):
    match = re.search(r"freq_([0-9.eE+-]+?)(?:_|$)", run.name)
    return round(float(match[1]) / 1e9, 3) if match else None


def transient_runs(folder, kind="coarse", every=True):
    """Band step in GHz to the band_check run folder at that step, from
    KIND/spec/band_check or from one KIND_STEP folder a step; with every,
    each band step must be there."""
    folder = Path(folder)
    runs = {}
    for run in sorted(folder.glob(f"{kind}*/spec/band_check/*")):
        step = step_of(run)
        if not run.is_dir() or step is None:
            continue
        if step in runs:
            raise BandCheckError(f"{folder}: two {kind} runs at {step:g} GHz")
        runs[step] = run
    missing = [step for step in screen.BAND_STEPS_GHZ if step not in runs]
    if not runs or (every and missing):
        raise BandCheckError(f"{folder}: no {kind} band_check run at {', '.join(f'{step:g}' for step in missing)} GHz")
    return runs


def single_run(folder):
    runs = [run for run in Path(folder).glob("*") if run.is_dir()]
    if len(runs) != 1:
        raise BandCheckError(f"{folder}: expected one run, found {len(runs)}")
    return runs[0]


def det_step_gap(model, model_fine):
    """Largest change of det's band readings when its step is halved."""
    return max(abs(model[f"read_phase_{step:.1f}_deg"] - model_fine[f"read_phase_{step:.1f}_deg"])
               for step in screen.BAND_STEPS_GHZ)


def differences(model, transient):
    """(amplitude dB, phase degrees) arrays over the band steps of the
    transient readings less det's."""
    amp, phase = [], []
    for step in screen.BAND_STEPS_GHZ:
        key = f"{step:.1f}"
        amp.append(transient[step]["det_amp_db"] - model[f"read_amp_{key}_db"])
        phase.append(transient[step]["det_phase_deg"] - model[f"read_phase_{key}_deg"])
    return np.array(amp), np.array(phase)


def errors(transient):
    """(amplitude dB, phase degrees) arrays over the band steps of the
    transient readings less the whole circuit's S-parameters."""
    amp = [transient[step]["det_amp_db"] - transient[step]["sp_amp_db"] for step in screen.BAND_STEPS_GHZ]
    phase = [transient[step]["det_phase_deg"] - transient[step]["sp_phase_deg"] for step in screen.BAND_STEPS_GHZ]
    return np.array(amp), np.array(phase)


def correction(per_corner):
    """Mean over the corners of each step's difference, and the largest
    departure of any corner from it, for (amplitude, phase)."""
    if not per_corner:
        raise BandCheckError("no corner to take a correction from")
    amp = np.array([values[0] for values in per_corner.values()])
    phase = np.array([values[1] for values in per_corner.values()])
    mean_amp, mean_phase = amp.mean(axis=0), phase.mean(axis=0)
    return (mean_amp, mean_phase,
            float(np.max(np.abs(amp - mean_amp))), float(np.max(np.abs(phase - mean_phase))))


def step_gap(coarse, fine, key="det_phase_deg"):
    """Largest change of the transient readings when the step is halved."""
    shared = [step for step in fine if step in coarse]
    if not shared:
        raise BandCheckError("no band step was run at both time steps")
    return max(abs(coarse[step][key] - fine[step][key]) for step in shared)


def model_readings(run):
    """det's model readings over the band, without the screen."""
    result, powers = detgroup.readings(run)
    result.update(detgroup.band_model(run, powers)[0])
    return result


def corner_runs(folder):
    """det figures and band_check figures of one corner's folder."""
    folder = Path(folder)
    model = model_readings(single_run(folder / "det" / "spec" / "det"))
    coarse = {step: detgroup.check_figures(run) for step, run in transient_runs(folder).items()}
    return model, coarse


def table_text(shifts, readout_errors, gaps=(0.0, 0.0)):
    """The harmonics table as TOML. For each corner, the transient
    readings less det's model readings (the harmonic shift) and less the
    S-parameters (the readout error). The correction is the mean readout
    error over the corners and the residual the largest departure from
    it; the mean shift and its largest departure serve a corner that is
    not in the table. gaps (dB, deg) is the largest change of a transient
    reading when its step is halved."""
    if set(shifts) != set(readout_errors):
        raise BandCheckError("shifts and readout errors name different corners")
    fix_amp, fix_phase, residual_amp, residual_phase = correction(readout_errors)
    mean_amp, mean_phase, spread_amp, spread_phase = correction(shifts)
    numbers = lambda values: "[" + ", ".join(f"{value:.4f}" for value in values) + "]"
    lines = [
        "# band_harmonics.toml  generated by make band-check (python3 -m chuq.bandcheck",
        "# --write); not edited by hand. At each band step, by corner: the reading",
        "# of an RFIN-driven transient of chuq_top at -20 dBm less det's model",
        "# reading of the nominal die (amp_db, phase_deg) and less the S-parameters",
        "# (error_amp_db, error_phase_deg). The wafer test procedure takes the",
        "# correction, the mean error over the corners, off each reading.",
        "steps_ghz = " + numbers(screen.BAND_STEPS_GHZ),
        f"residual_amp_db = {residual_amp:.4f}",
        f"residual_phase_deg = {residual_phase:.4f}",
        f"shift_residual_amp_db = {spread_amp:.4f}",
        f"shift_residual_phase_deg = {spread_phase:.4f}",
        f"step_gap_amp_db = {gaps[0]:.4f}",
        f"step_gap_phase_deg = {gaps[1]:.4f}",
        "",
        "[correction]",
        "amp_db = " + numbers(fix_amp),
        "phase_deg = " + numbers(fix_phase),
        "",
        "[mean_shift]",
        "amp_db = " + numbers(mean_amp),
        "phase_deg = " + numbers(mean_phase),
    ]
    for corner in sorted(shifts):
        lines += ["", f"[corner.{corner}]",
                  "amp_db = " + numbers(shifts[corner][0]), "phase_deg = " + numbers(shifts[corner][1]),
                  "error_amp_db = " + numbers(readout_errors[corner][0]),
                  "error_phase_deg = " + numbers(readout_errors[corner][1])]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chuq.bandcheck")
    parser.add_argument("folder", help="the make band-check folder, one subfolder a corner")
    parser.add_argument("--write", metavar="TOML", help="write the harmonics table there")
    args = parser.parse_args(argv)
    corners = sorted(path for path in Path(args.folder).glob("*")
                     if path.is_dir() and any(path.glob("coarse*/spec/band_check")))
    if not corners:
        raise BandCheckError(f"{args.folder}: no corner with band_check runs")

    per_corner, readout_errors, gaps = {}, {}, []
    for corner in corners:
        model, coarse = corner_runs(corner)
        per_corner[corner.name] = differences(model, coarse)
        readout_errors[corner.name] = errors(coarse)
        print(f"{corner.name}: step GHz, S, det, transient phase (deg), transient less det (dB, deg),"
              f" transient less S (dB, deg)")
        for index, step in enumerate(screen.BAND_STEPS_GHZ):
            key = f"{step:.1f}"
            print(f"  {step:4.1f} {model[f'sp_phase_{key}_deg']:8.3f} {model[f'read_phase_{key}_deg']:8.3f}"
                  f" {coarse[step]['det_phase_deg']:8.3f} {per_corner[corner.name][0][index]:8.3f}"
                  f" {per_corner[corner.name][1][index]:8.3f} {readout_errors[corner.name][0][index]:8.3f}"
                  f" {readout_errors[corner.name][1][index]:8.3f}")
        if any(corner.glob("fine*/spec/band_check")):
            fine = {step: detgroup.check_figures(run) for step, run in transient_runs(corner, "fine", every=False).items()}
            gaps.append((step_gap(coarse, fine, "det_amp_db"), step_gap(coarse, fine)))
            print(f"  transient_step_gap = {gaps[-1][0]:.4f} dB, {gaps[-1][1]:.4f} deg"
                  f" at {', '.join(f'{step:g}' for step in sorted(fine))} GHz")
        if (corner / "det_fine").is_dir():
            fine_model = model_readings(single_run(corner / "det_fine" / "spec" / "det"))
            print(f"  det_step_gap_deg = {det_step_gap(model, fine_model):.4f}")

    mean_amp, mean_phase, residual_amp, residual_phase = correction(readout_errors)
    _, _, spread_amp, spread_phase = correction(per_corner)
    print("correction: step GHz, amplitude dB, phase deg")
    for step, amp, phase in zip(screen.BAND_STEPS_GHZ, mean_amp, mean_phase):
        print(f"  {step:4.1f} {amp:8.3f} {phase:8.3f}")
    print(f"residual_amp_db = {residual_amp:.4f}")
    print(f"residual_phase_deg = {residual_phase:.4f}")
    print(f"shift_residual_amp_db = {spread_amp:.4f}")
    print(f"shift_residual_phase_deg = {spread_phase:.4f}")
    if args.write:
        if not gaps:
            raise BandCheckError("no corner has fine runs, so the table would have no step gap")
        worst = (max(gap[0] for gap in gaps), max(gap[1] for gap in gaps))
        Path(args.write).write_text(table_text(per_corner, readout_errors, worst))
        print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
