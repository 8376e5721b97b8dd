# ----------------------------------------------------------------------
# corematch.py  input reflection of the core amplifiers
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from . import sparam
from .post import run_folder

STATES = ("on", "off")
PINS = ("i", "q")


def reflection(path):
    """Frequency and complex S11 of one pin, driven by 1 V behind 50 ohm."""
    freq, volts = sparam.read_wrdata(path, 1)
    return freq, 2.0 * volts[:, 0] - 1.0


def phase_difference_deg(gamma_i, gamma_q):
    """Largest angle between the two reflections, 0 to 180 degrees.

    Rounded to 0.001 degree, so that mirror-image pins read 0 and not a
    1e-6 value with no unit prefix.
    """
    angle = np.max(np.abs(np.degrees(np.angle(gamma_i * np.conj(gamma_q)))))
    return round(float(angle), 3)


def figures(folder):
    folder = Path(folder)
    result = {}
    for state in STATES:
        worst, gammas = [], {}
        for pin in PINS:
            freq, gammas[pin] = reflection(folder / f"{state}_{pin}.dat")
            magnitude = np.abs(gammas[pin])
            index = int(np.argmax(magnitude))
            result[f"reflection_{state}_{pin}"] = float(magnitude[index])
            result[f"reflection_{state}_{pin}_freq_ghz"] = float(freq[index]) / 1e9
            worst.append(float(magnitude[index]))
        result[f"reflection_{state}"] = max(worst)
        result[f"reflection_{state}_phase_diff_deg"] = phase_difference_deg(gammas["i"], gammas["q"])
    return result


def main():
    try:
        sparam.print_figures(figures(run_folder()))
    except (OSError, ValueError) as error:
        print(f"corematch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
