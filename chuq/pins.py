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


def read_case(path):
    """S11, S21, S31 and the ground current of one sweep with 1 V behind 50 ohm."""
    freq, values = sparam.read_wrdata(path, 4)
    s11 = 2.0 * values[:, 0] - 1.0
    s21 = 2.0 * values[:, 1]
    s31 = 2.0 * values[:, 2]
    return freq, s11, s21, s31, least_ground_current(path, values[:, 3])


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


def figures(folder):
    folder = Path(folder)
    on_freq, s11, s21, s31, on_current = read_case(folder / "pins_on.dat")
    off_freq, off_s11, _, _, off_current = read_case(folder / "pins_off.dat")
    if len(on_freq) != len(off_freq) or not np.allclose(on_freq, off_freq):
        raise ValueError(f"{folder}: the on and off sweeps have different frequencies")
    band_ohm, peak_ohm, peak_hz = read_supply(folder / "pins_vcc.dat")
    return {
        "gain_db": sparam.gain_db(s21, s31),
        "amp_imbalance_db": sparam.amp_imbalance_db(s21, s31),
        "phase_imbalance_deg": sparam.phase_imbalance_deg(s21, s31),
        "input_rl_db": sparam.return_loss_db(s11),
        "ground_current_ma": 1e3 * on_current,
        "off_input_rl_db": sparam.return_loss_db(off_s11),
        "off_ground_current_ma": 1e3 * off_current,
        "vcc_band_ohm": band_ohm,
        "vcc_peak_ohm": peak_ohm,
        "vcc_peak_mhz": 1e-6 * peak_hz,
    }
