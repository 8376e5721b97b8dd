# ----------------------------------------------------------------------
# pins.py  front-end figures behind pin impedances
# ----------------------------------------------------------------------
from pathlib import Path

import numpy as np

from . import sparam

# A ground that ngspice merged with node 0 carries no current at all,
# while the real return is milliamperes for a 1 V source. Anything under
# a microampere is taken as a shorted ground.
GROUND_CURRENT_MIN = 1e-6


def least_ground_current(path, current):
    """Least |current| through the ground impedance, refused when shorted."""
    least = float(np.min(np.abs(current)))
    if not least >= GROUND_CURRENT_MIN:
        raise ValueError(f"{path}: {least:.3g} A through the ground impedance, "
                         "so the ground was shorted to node 0")
    return least


# ======================================================================
# Three ground pins
# ======================================================================
# The core's grounds leave through their own pins, vss for stage 1, the
# bias and the detectors and one return a channel for stage 2, each with
# a zero-volt source that reads its current out of the core.

PINS = ("vss", "rfi", "rfq")

# Every pin carries milliamperes out of the core at both gain ends (vss
# 1.5 mA at IGC 10 uA, each return about 4 mA). A pin shorted to node 0
# on the core side carries the others' current back in, and an open one
# carries none, so anything under half a milliampere is refused.
PIN_DC_MIN = 0.5e-3


def read_operating_point(path, count):
    """Values of count vectors from a wrdata file written after op.

    Each vector takes a (scale, value) pair of columns on the one row.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")
    rows = [line for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 1:
        raise ValueError(f"{path}: {len(rows)} rows, expected the one operating point")
    try:
        values = [float(word) for word in rows[0].split()]
    except ValueError:
        raise ValueError(f"{path}: not a row of numbers") from None
    if len(values) != 2 * count:
        raise ValueError(f"{path}: {len(values)} columns, expected {2 * count}")
    values = np.array(values[1::2])
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    return values


def pin_operating_point(path):
    """Pin currents in mA and the DC offsets between the grounds in mV.

    The file holds v(vss) v(vss_rfi) v(vss_rfq) and the three sense
    currents, in that order. The stage-2 mirror reference sits on the I
    return, so the offset that moves a stage-2 current is that of the I
    return over the Q return (positive raises the Q channel's current).
    The offset of vss over the I return is printed beside it.
    """
    values = read_operating_point(path, 6)
    volts, currents = values[:3], values[3:]
    for pin, current in zip(PINS, currents):
        if not current >= PIN_DC_MIN:
            raise ValueError(f"{path}: {1e3 * current:.3g} mA out of the {pin} pin, "
                             "so that pin is shorted to node 0 or open")
    result = {f"{pin}_current_ma": 1e3 * float(current) for pin, current in zip(PINS, currents)}
    result["return_offset_mv"] = 1e3 * float(volts[1] - volts[2])
    result["vss_offset_mv"] = 1e3 * float(volts[0] - volts[1])
    return result


def pin_currents(path, band=None):
    """Least |AC current| of each pin over one sweep, in A, refused under
    GROUND_CURRENT_MIN as a dead pin.

    With band = (low, high) only that part of the sweep counts, because
    the idle channel's return carries next to nothing below the DC blocks.
    """
    freq, currents = sparam.read_wrdata(path, len(PINS))
    if band is not None:
        inside = (freq >= band[0]) & (freq <= band[1])
        if not np.any(inside):
            raise ValueError(f"{path}: no point from {band[0]:g} to {band[1]:g} Hz")
        currents = currents[inside]
    return {pin: least_ground_current(f"{path} ({pin})", currents[:, column])
            for column, pin in enumerate(PINS)}


def read_case(path):
    """S11, S21 and S31 of one sweep with 1 V behind 50 ohm."""
    freq, values = sparam.read_wrdata(path, 3)
    return freq, 2.0 * values[:, 0] - 1.0, 2.0 * values[:, 1], 2.0 * values[:, 2]


BAND = (4e9, 8e9)


def read_supply(path):
    """Largest |Z| of the core's VCC node in the band, and its peak below."""
    freq, values = sparam.read_wrdata(path, 1)
    impedance = np.abs(values[:, 0])
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    if not np.any(band):
        raise ValueError(f"{path}: no point from 4 to 8 GHz")
    peak = int(np.argmax(impedance))
    return float(np.max(impedance[band])), float(impedance[peak]), float(freq[peak])


# Equal returns, then each return 3 pH and 15 mohm over the other.
CASES = ("even", "skew_i", "skew_q")
LEVELS = ("igc100", "igc10")


def figures(folder):
    """Front-end figures of each case, the worst of the three, the pin
    currents, and the VCC impedance and off-state match of the even case."""
    folder = Path(folder)
    result = {}
    scale = None
    offsets = []
    least = {pin: np.inf for pin in PINS}
    for case in CASES:
        freq, s11, s21, s31 = read_case(folder / f"{case}_on.dat")
        if scale is not None and (len(freq) != len(scale) or not np.allclose(freq, scale)):
            raise ValueError(f"{folder}: the {case} sweep has other frequencies than the even one")
        scale = freq
        result[f"gain_{case}_db"] = sparam.gain_db(s21, s31)
        result[f"amp_imbalance_{case}_db"] = sparam.amp_imbalance_db(s21, s31)
        result[f"phase_imbalance_{case}_deg"] = sparam.phase_imbalance_deg(s21, s31)
        result[f"input_rl_{case}_db"] = sparam.return_loss_db(s11)
        for pin, current in pin_currents(folder / f"{case}_ground.dat", BAND).items():
            least[pin] = min(least[pin], current)
        for level in LEVELS:
            for name, value in pin_operating_point(folder / f"{case}_{level}_dc.dat").items():
                stem, unit = name.rsplit("_", 1)
                result[f"{stem}_{case}_{level}_{unit}"] = value
                if stem == "return_offset":
                    offsets.append(value)

    for name in ("gain", "input_rl"):
        result[f"{name}_db"] = min(result[f"{name}_{case}_db"] for case in CASES)
    result["amp_imbalance_db"] = max(result[f"amp_imbalance_{case}_db"] for case in CASES)
    result["phase_imbalance_deg"] = max(result[f"phase_imbalance_{case}_deg"] for case in CASES)
    for pin in PINS:
        result[f"ac_current_{pin}_ma"] = 1e3 * least[pin]
    result["ground_offset_mv"] = max(abs(value) for value in offsets)

    off_freq, off_s11, _, _ = read_case(folder / "pins_off.dat")
    if len(off_freq) != len(scale) or not np.allclose(off_freq, scale):
        raise ValueError(f"{folder}: the on and off sweeps have different frequencies")
    result["off_input_rl_db"] = sparam.return_loss_db(off_s11)
    band_ohm, peak_ohm, peak_hz = read_supply(folder / "pins_vcc.dat")
    result["vcc_band_ohm"] = band_ohm
    result["vcc_peak_ohm"] = peak_ohm
    result["vcc_peak_mhz"] = 1e-6 * peak_hz
    return result
