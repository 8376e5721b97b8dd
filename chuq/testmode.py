# ----------------------------------------------------------------------
# testmode.py  detector readings of the testmode bench
# ----------------------------------------------------------------------
import re
from pathlib import Path

from . import readout, sparam

READINGS = ("off_i", "off_q", "off_s", "on_i", "on_q", "on_s")
RIPPLES = tuple("ripple_" + name for name in READINGS)
HALVES = tuple(half + "_" + code for half in ("first", "second") for code in readout.CODES)
OFF_HALVES = tuple(half + "_off_" + code for half in ("first", "second") for code in readout.CODES)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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


def reference_imbalance(path):
    """(amplitude in dB, phase less 90 in degrees) of IOUT against QOUT
    from a one-frequency wrdata file of the two pin voltages."""
    freq, volts = sparam.read_wrdata(path, 2)
    if len(freq) != 1:
        raise ValueError(f"{path}: expected one frequency, found {len(freq)}")
    v_i, v_q = volts[0, 0], volts[0, 1]
    if v_i == 0 or v_q == 0:
        raise ValueError(f"{path}: a pin voltage is zero")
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
    return result
