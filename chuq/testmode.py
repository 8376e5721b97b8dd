# ----------------------------------------------------------------------
# testmode.py  detector readings of the testmode bench
# ----------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from . import meternoise, readout, screen, sparam

READINGS = ("off_i", "off_q", "off_s", "on_i", "on_q", "on_s")
RIPPLES = tuple("ripple_" + name for name in READINGS)
HALVES = tuple(half + "_" + code for half in ("first", "second") for code in readout.CODES)
OFF_HALVES = tuple(half + "_off_" + code for half in ("first", "second") for code in readout.CODES)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ======================================================================
# Wafer test procedure
# ======================================================================
# Meter timing and pass limits of the wafer test procedure, which states
# the same figures. Each corrected reading averages PAIRS alternating
# RF-off and RF-on readings of one SEL code. The meter may add at most
# METER_NOISE (V rms) to each of its own readings, which is taken in full.
PROCEDURE = meternoise.Timing(aperture=0.02, spacing=0.025, pairs=48)
METER_NOISE = 1e-6
PASS_LIMITS = {"amplitude_db": 0.80, "phase_deg": 3.25, "gain_control_db": 8.2}
DRAWS = 20000
SEED = 22
SHARE = 0.95


def measures(text, names):
    """The value of each named meas in an ngspice log, each exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", text)
        if len(lines) != 1:
            raise ValueError(f"measure {name} found {len(lines)} times in the log")
        if not re.fullmatch(NUMBER, lines[0]):
            raise ValueError(f"measure {name} has no value: {lines[0]}")
        found[name] = float(lines[0])
    return found


def pin_volts(path):
    """IOUT and QOUT from a one-frequency wrdata file of the two pin voltages."""
    freq, volts = sparam.read_wrdata(path, 2)
    if len(freq) != 1:
        raise ValueError(f"{path}: expected one frequency, found {len(freq)}")
    if np.any(volts[0] == 0):
        raise ValueError(f"{path}: a pin voltage is zero")
    return volts[0]


def reference_imbalance(path):
    """(amplitude in dB, phase less 90 in degrees) of IOUT against QOUT
    from a one-frequency wrdata file of the two pin voltages."""
    v_i, v_q = pin_volts(path)
    return float(sparam.db(v_i) - sparam.db(v_q)), float(sparam.quadrature_angle_deg(v_i, v_q)) - 90.0


def readout_figures(values, reference_amp_db, reference_phase_deg):
    """Detector imbalance and its errors from the off_ and on_ measures,
    and the corrected reading of each code."""
    offsets = {code: values["off_" + code] for code in readout.CODES}
    readings = {code: values["on_" + code] for code in readout.CODES}
    amp_db, phase_deg = readout.imbalance(offsets, readings)
    amp_error, phase_error = readout.errors(offsets, readings, reference_amp_db, reference_phase_deg)
    powers = dict(zip(readout.CODES, readout.corrected(offsets, readings)))
    result = {
        "amp_error_db": amp_error,
        "phase_error_deg": phase_error,
        "det_amp_db": amp_db,
        "det_phase_deg": phase_deg,
    }
    return result, powers


def low_gain_powers(powers, high_path, low_path):
    """Corrected low-gain readings of I and Q, scaled from the max-gain
    readings by the AC power ratio of each output at 6 GHz."""
    high = pin_volts(high_path)
    low = pin_volts(low_path)
    return {code: powers[code] * abs(low[index] / high[index]) ** 2 for index, code in enumerate(("i", "q"))}


def reading_sigmas(folder, timing=PROCEDURE):
    """Noise of one corrected reading of each code, device and meter, from
    the DET spectra noise_i.dat, noise_q.dat and noise_s.dat; with the
    figures of the spectra."""
    folder = Path(folder)
    result = {}
    sigmas = {}
    for code in readout.CODES:
        freq, density = meternoise.read_spectrum(folder / f"noise_{code}.dat")
        device = meternoise.reading_rms(freq, density, timing)
        sigmas[code] = float(np.hypot(device, METER_NOISE * np.sqrt(2.0 / timing.pairs)))
        result[f"det_noise_{code}_uv_rthz"] = 1e6 * float(np.exp(np.interp(0.0, np.log(freq), np.log(density))))
        result[f"reading_noise_{code}_uv"] = 1e6 * device
    result["det_noise_uv_rthz"] = max(result[f"det_noise_{code}_uv_rthz"] for code in readout.CODES)
    result["reading_noise_uv"] = max(result[f"reading_noise_{code}_uv"] for code in readout.CODES)
    return sigmas, result


def noise_figures(folder, powers, sp_amp_db, sp_phase_deg, timing=PROCEDURE, limits=PASS_LIMITS):
    """Readout error and screen pass share of the nominal die with the
    device noise on DET, each code's spectrum taken through the meter
    timing."""
    folder = Path(folder)
    sigmas, result = reading_sigmas(folder, timing)

    amp_errors, phase_errors = meternoise.readout_errors(powers, sigmas, sp_amp_db, sp_phase_deg, DRAWS, SEED)
    result["noise_amp_error_db"] = meternoise.error_bound(amp_errors, SHARE)
    result["noise_phase_error_deg"] = meternoise.error_bound(phase_errors, SHARE)

    low = low_gain_powers(powers, folder / "sp6.dat", folder / "sp6_low.dat")
    low_sigmas = {code: sigmas[code] for code in ("i", "q")}
    result["low_i_uv"] = 1e6 * low["i"]
    result["low_q_uv"] = 1e6 * low["q"]
    result["screen_pass_pct"] = meternoise.pass_share(powers, sigmas, low, low_sigmas, limits, DRAWS, SEED,
                                                      correction=screen.correction_at(6.0))
    return result


def figures(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no log")
    values = measures(log.read_text(errors="replace"), READINGS + RIPPLES + HALVES + OFF_HALVES)
    sp_amp_db, sp_phase_deg = reference_imbalance(folder / "sp6.dat")
    result, powers = readout_figures(values, sp_amp_db, sp_phase_deg)
    result["sp_amp_db"] = sp_amp_db
    result["sp_phase_deg"] = sp_phase_deg
    result["settle_mv"] = 1e3 * max(values[name] for name in RIPPLES)

    # Twice the step between the half-window means is the drift across
    # the whole window for a linear ramp. An offset drift enters the
    # corrected reading in full, so both are given against it.
    for code in readout.CODES:
        for half, figure in ((code, "drift_" + code), ("off_" + code, "drift_off_" + code)):
            drift = 2.0 * (values["second_" + half] - values["first_" + half])
            result[figure + "_uv"] = 1e6 * drift
            result[figure + "_pct"] = 100.0 * abs(drift) / powers[code]

    result.update(noise_figures(folder, powers, sp_amp_db, sp_phase_deg))
    return result
