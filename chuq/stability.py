# ----------------------------------------------------------------------
# stability.py  least Edwards-Sinsky mu of the channel amplifier
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

from chuq import sparam
from chuq import pins
from chuq.post import run_folder

LEVELS = ("igc100", "igc10")

# The pin bench runs both gain ends with 50 pH on each ground pin (own)
# and with 50 pH in the leg that the three pins share (shared).
PIN_CASES = ("own", "shared")
PIN_LEVELS = tuple(f"{case}_{level}" for case in PIN_CASES for level in LEVELS)
BAND_DB = -10.0
RF_BAND = (4e9, 8e9)


def level_mu(folder, level):
    """Frequency, mu and |S21| in dB of one gain-control level."""
    freq, s = sparam.read_ports(folder, 2, stem=f"{level}_port")
    mu = sparam.mu_edwards_sinsky(s)
    if not np.all(np.isfinite(mu)):
        raise ValueError(f"{level}: mu is not finite at some frequency")
    return freq, mu, sparam.db(s[:, 1, 0])


def figures(folder, levels=LEVELS, band_db=BAND_DB):
    """mu_min over every level, and the least mu where |S21| exceeds band_db.

    The whole sweep is dominated below the DC blocks by the passive limit
    1/|S22|, so the in-band figure is printed beside it with its frequency.
    """
    result = {}
    for level in levels:
        freq, mu, gain = level_mu(folder, level)
        worst = int(np.argmin(mu))
        result[f"mu_min_{level}"] = float(mu[worst])
        result[f"mu_min_freq_{level}_ghz"] = float(freq[worst]) / 1e9

        active = gain > band_db
        if not np.any(active):
            raise ValueError(f"{level}: |S21| never exceeds {band_db:g} dB")
        band = int(np.flatnonzero(active)[np.argmin(mu[active])])
        result[f"mu_band_{level}"] = float(mu[band])
        result[f"mu_band_freq_{level}_ghz"] = float(freq[band]) / 1e9
        result[f"gain_peak_{level}_db"] = float(np.max(gain))

        rf = (freq >= RF_BAND[0]) & (freq <= RF_BAND[1])
        if not np.any(rf):
            raise ValueError(f"{level}: no point from 4 to 8 GHz")
        result[f"mu_rf_{level}"] = float(np.min(mu[rf]))

    result["mu_min"] = min(result[f"mu_min_{level}"] for level in levels)
    result["mu_band_min"] = min(result[f"mu_band_{level}"] for level in levels)
    result["mu_rf_min"] = min(result[f"mu_rf_{level}"] for level in levels)
    return result


def pin_figures(folder):
    """Pin currents and ground offsets of every case and gain end.

    Each pin's AC current is its least from 4 to 8 GHz over both port
    runs, and the DC figures come from the operating point of each case.
    """
    folder = Path(folder)
    result = {}
    least = {pin: math.inf for pin in pins.PINS}
    offsets = []
    for level in PIN_LEVELS:
        point = pins.pin_operating_point(folder / f"{level}_dc.dat")
        for name, value in point.items():
            stem, unit = name.rsplit("_", 1)
            result[f"{stem}_{level}_{unit}"] = value
        offsets.append(point["return_offset_mv"])
        for port in (1, 2):
            for pin, current in pins.pin_currents(folder / f"{level}_ground{port}.dat", RF_BAND).items():
                least[pin] = min(least[pin], current)
    for pin in pins.PINS:
        result[f"ac_current_{pin}_ma"] = 1e3 * least[pin]
    result["ground_offset_mv"] = max(abs(value) for value in offsets)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv not in ([], ["pins"]):
            raise ValueError(f"unknown arguments {' '.join(argv)}")
        folder = run_folder()
        if argv == ["pins"]:
            result = figures(folder, PIN_LEVELS)
            result.update(pin_figures(folder))
        else:
            result = figures(folder)
        if not all(math.isfinite(value) for value in result.values()):
            raise ValueError("a figure is not finite")
        sparam.print_figures(result)
    except (OSError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
