# ----------------------------------------------------------------------
# testmode.py  detector readings of the testmode bench
# ----------------------------------------------------------------------
import re
from pathlib import Path

from . import readout, sparam

READINGS = ("off_i", "off_q", "off_s", "on_i", "on_q", "on_s")
RIPPLES = tuple("ripple_" + name for name in READINGS)
HALVES = tuple(half + "_" + code for half in ("first", "second") for code in readout.CODES)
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


def figures(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no log")
    values = measures(log.read_text(errors="replace"), READINGS + RIPPLES + HALVES)
    freq, volts = sparam.read_wrdata(folder / "sp6.dat", 2)
    if len(freq) != 1:
        raise ValueError("sp6.dat: expected one frequency")
    s21, s31 = 2.0 * volts[0, 0], 2.0 * volts[0, 1]

    offsets = {code: values["off_" + code] for code in readout.CODES}
    readings = {code: values["on_" + code] for code in readout.CODES}
    sp_amp_db = float(sparam.db(s21) - sparam.db(s31))
    sp_phase_deg = float(sparam.quadrature_angle_deg(s21, s31)) - 90.0
    amp_db, phase_deg = readout.imbalance(offsets, readings)
    amp_error, phase_error = readout.errors(offsets, readings, sp_amp_db, sp_phase_deg)
    result = {
        "amp_error_db": amp_error,
        "phase_error_deg": phase_error,
        "det_amp_db": amp_db,
        "det_phase_deg": phase_deg,
        "sp_amp_db": sp_amp_db,
        "sp_phase_deg": sp_phase_deg,
        "settle_mv": 1e3 * max(values[name] for name in RIPPLES),
    }

    # Twice the step between the half-window means is the drift across
    # the whole window for a linear ramp.
    powers = readout.corrected(offsets, readings)
    for code, power in zip(readout.CODES, powers):
        drift = 2.0 * (values["second_" + code] - values["first_" + code])
        result[f"drift_{code}_uv"] = 1e6 * drift
        result[f"drift_{code}_pct"] = 100.0 * abs(drift) / power
    return result
