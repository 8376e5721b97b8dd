# ----------------------------------------------------------------------
# detgroup.py  detector group readout against the pin voltages
# ----------------------------------------------------------------------
from pathlib import Path

from . import readout, sparam
from .testmode import measures

OFFSETS = tuple("off_" + code for code in readout.CODES)
READINGS = tuple("on_" + code for code in readout.CODES)
EARLY = tuple("early_" + code for code in readout.CODES)


def pin_imbalance(path):
    """(amplitude in dB, phase less 90 in degrees) of IOUT against QOUT."""
    freq, volts = sparam.read_wrdata(path, 2)
    if len(freq) != 1:
        raise ValueError(f"{path}: expected one frequency, found {len(freq)}")
    v_i, v_q = volts[0, 0], volts[0, 1]
    if v_i == 0 or v_q == 0:
        raise ValueError(f"{path}: a pin voltage is zero")
    return float(sparam.db(v_i) - sparam.db(v_q)), float(sparam.quadrature_angle_deg(v_i, v_q)) - 90.0


def figures(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no log")
    values = measures(log.read_text(errors="replace"), OFFSETS + READINGS + EARLY)
    pin_amp_db, pin_phase_deg = pin_imbalance(folder / "pins.dat")

    offsets = {code: values["off_" + code] for code in readout.CODES}
    readings = {code: values["on_" + code] for code in readout.CODES}
    powers = dict(zip(readout.CODES, readout.corrected(offsets, readings)))
    amp_db, phase_deg = readout.imbalance(offsets, readings)
    amp_error, phase_error = readout.errors(offsets, readings, pin_amp_db, pin_phase_deg)

    result = {
        "amp_error_db": amp_error,
        "phase_error_deg": phase_error,
        "det_amp_db": amp_db,
        "det_phase_deg": phase_deg,
        "pin_amp_db": pin_amp_db,
        "pin_phase_deg": pin_phase_deg,
    }
    for code in readout.CODES:
        drift = values["on_" + code] - values["early_" + code]
        result[f"p_{code}_mv"] = 1e3 * powers[code]
        result[f"drift_{code}_uv"] = 1e6 * drift
        result[f"drift_{code}_pct"] = 100.0 * abs(drift) / powers[code]
    return result
