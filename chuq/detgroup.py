# ----------------------------------------------------------------------
# detgroup.py  detector group readout and its band screen
# ----------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from . import readout, screen, sparam
from .testmode import (DRAWS, PASS_LIMITS, SEED, SHARE, measures, readout_figures,
                       reading_sigmas, reference_imbalance)

OFFSETS = tuple("off_" + code for code in readout.CODES)
READINGS = tuple("on_" + code for code in readout.CODES)
EARLY = tuple("early_" + code for code in readout.CODES)


def band_model(folder, powers):
    """Readings of this die over the band from those at the pin drive and
    the band AC of the whole circuit: (figures, band powers, amplitude
    and phase imbalance a step, and the band S-parameters)."""
    folder = Path(folder)
    freq, s11, s21, s31 = screen.front_end(folder / "band.dat")
    band_freq, band_gates = screen.gates(folder / "band_gates.dat", points=len(freq))
    if not np.allclose(band_freq, freq, rtol=1e-9, atol=0):
        raise screen.ScreenError("band.dat and band_gates.dat hold different frequencies")
    _, cal_gates = screen.gates(folder / "gates.dat", points=1)
    steps = screen.band_indices(freq)

    step_gates = {code: band_gates[code][steps] for code in readout.CODES}
    band = screen.band_powers(powers, {code: cal_gates[code][0] for code in readout.CODES}, step_gates)
    amp_db, phase_deg = screen.band_imbalance(band)
    if np.any(np.isnan(amp_db)) or np.any(np.isnan(phase_deg)):
        raise screen.ScreenError("a band reading gives no imbalance")
    sp_amp = sparam.db(s21[steps]) - sparam.db(s31[steps])
    sp_phase = np.array([readout.fold_phase(value) for value in sparam.quadrature_angle_deg(s21[steps], s31[steps]) - 90.0])
    amp_error, phase_error = amp_db - sp_amp, phase_deg - sp_phase
    worst = int(np.argmax(np.abs(phase_error)))
    result = {
        "band_sp_amp_db": sparam.amp_imbalance_db(s21, s31),
        "band_sp_phase_deg": sparam.phase_imbalance_deg(s21, s31),
        "band_amp_error_db": float(np.max(np.abs(amp_error))),
        "band_phase_error_deg": float(abs(phase_error[worst])),
        "band_phase_error_signed_deg": float(phase_error[worst]),
        "band_phase_error_rms_deg": float(np.sqrt(np.mean(phase_error ** 2))),
        "band_amp_error_rms_db": float(np.sqrt(np.mean(amp_error ** 2))),
    }
    for position, step in enumerate(screen.BAND_STEPS_GHZ):
        result[f"read_phase_{step:.1f}_deg"] = float(phase_deg[position])
        result[f"read_amp_{step:.1f}_db"] = float(amp_db[position])
        result[f"sp_phase_{step:.1f}_deg"] = float(sp_phase[position])
        result[f"sp_amp_{step:.1f}_db"] = float(sp_amp[position])
    return result, band, amp_db, phase_deg, (s11, s21, s31)


def band_figures(folder, powers, corner, limits=PASS_LIMITS, table=None):
    """The wafer screen of this die over the band at one corner. Each
    step's reading is det's model reading plus the corner's harmonic
    shift (band_check less det) less the procedure's correction, or
    moved the table's residual away from zero at a corner not in it."""
    result, band, amp_db, phase_deg, (s11, s21, s31) = band_model(folder, powers)
    shift_amp, shift_phase, listed = screen.reading_shift(corner, amp_db, phase_deg, table)
    amp_read, phase_read = amp_db + shift_amp, phase_deg + shift_phase

    sigmas, noise = reading_sigmas(folder)
    result.update(noise)
    good = screen.meets_rows(s11, s21, s31, screen.good_limits())
    share = screen.band_pass_share(band, sigmas, limits, DRAWS, SEED,
                                   shift=(shift_amp, shift_phase))
    noise_amp, noise_phase = screen.noise_error_bound(band, sigmas, DRAWS, SEED, SHARE)
    result.update({
        "band_read_amp_db": float(np.max(np.abs(amp_read))),
        "band_read_phase_deg": float(np.max(np.abs(phase_read))),
        "band_noise_amp_db": noise_amp,
        "band_noise_phase_deg": noise_phase,
        "band_passed": float(bool(np.all(screen.passes(amp_read, phase_read, limits)))),
        "band_shift_listed": float(listed),
        "band_pass_pct": share,
        "meets_rows": float(good),
        "good_pass_share": share / 100.0 if good else 0.0,
    })
    return result


def _readout(folder, reference):
    """(values of the log's measures, reference imbalance (dB, deg)) of a
    run folder, the reference from its two-pin file."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no log")
    values = measures(log.read_text(errors="replace"), OFFSETS + READINGS + EARLY)
    return values, reference_imbalance(folder / reference)


def _drifts(values, powers):
    """Each code's corrected reading (mV), drift (V) and drift against
    the reading (%)."""
    figures = {}
    for code in readout.CODES:
        drift = values["on_" + code] - values["early_" + code]
        figures[code] = (1e3 * powers[code], drift, 100.0 * abs(drift) / powers[code])
    return figures


def check_figures(folder):
    """Readout of one band step driven from RFIN, against the whole
    circuit's S-parameters at that step."""
    values, (sp_amp_db, sp_phase_deg) = _readout(folder, "sp.dat")
    result, powers = readout_figures(values, sp_amp_db, sp_phase_deg)
    result["sp_amp_db"] = sp_amp_db
    result["sp_phase_deg"] = readout.fold_phase(sp_phase_deg)
    result["phase_error_signed_deg"] = result["det_phase_deg"] - result["sp_phase_deg"]
    for code, (reading_mv, _, drift_pct) in _drifts(values, powers).items():
        result[f"p_{code}_mv"] = reading_mv
        result[f"drift_{code}_pct"] = drift_pct
    return result


def readings(folder):
    """Readout at the pin drive and det's model readings over the band,
    without the screen; with the readings of each code."""
    values, (pin_amp_db, pin_phase_deg) = _readout(folder, "pins.dat")
    result, powers = readout_figures(values, pin_amp_db, pin_phase_deg)
    result["pin_amp_db"] = pin_amp_db
    result["pin_phase_deg"] = pin_phase_deg
    for code, (reading_mv, drift, drift_pct) in _drifts(values, powers).items():
        result[f"p_{code}_mv"] = reading_mv
        result[f"drift_{code}_uv"] = 1e6 * drift
        result[f"drift_{code}_pct"] = drift_pct
    return result, powers


def figures(folder, corner=None, table=None):
    """Every figure of one det run, the band screen at the run's corner
    (SIGNOFF_CORNER when none is given) included."""
    if corner is None:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise screen.ScreenError("no corner given and SIGNOFF_CORNER is not set")
    result, powers = readings(folder)
    result.update(band_figures(folder, powers, corner, table=table))
    return result
