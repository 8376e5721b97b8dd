# ----------------------------------------------------------------------
# detgroup.py  detector group readout against the pin voltages
# ----------------------------------------------------------------------
from pathlib import Path

from . import readout
from .testmode import measures, readout_figures, reference_imbalance

OFFSETS = tuple("off_" + code for code in readout.CODES)
READINGS = tuple("on_" + code for code in readout.CODES)
EARLY = tuple("early_" + code for code in readout.CODES)


def figures(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no log")
    values = measures(log.read_text(errors="replace"), OFFSETS + READINGS + EARLY)
    pin_amp_db, pin_phase_deg = reference_imbalance(folder / "pins.dat")
    result, powers = readout_figures(values, pin_amp_db, pin_phase_deg)
    result["pin_amp_db"] = pin_amp_db
    result["pin_phase_deg"] = pin_phase_deg
    for code in readout.CODES:
        drift = values["on_" + code] - values["early_" + code]
        result[f"p_{code}_mv"] = 1e3 * powers[code]
        result[f"drift_{code}_uv"] = 1e6 * drift
        result[f"drift_{code}_pct"] = 100.0 * abs(drift) / powers[code]
    return result
