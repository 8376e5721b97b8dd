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
    """Frequency and |S11| of one pin, driven by 1 V behind 50 ohm."""
    freq, volts = sparam.read_wrdata(path, 1)
    return freq, np.abs(2.0 * volts[:, 0] - 1.0)


def figures(folder):
    folder = Path(folder)
    result = {}
    for state in STATES:
        worst = []
        for pin in PINS:
            freq, magnitude = reflection(folder / f"{state}_{pin}.dat")
            index = int(np.argmax(magnitude))
            result[f"reflection_{state}_{pin}"] = float(magnitude[index])
            result[f"reflection_{state}_{pin}_freq_ghz"] = float(freq[index]) / 1e9
            worst.append(float(magnitude[index]))
        result[f"reflection_{state}"] = max(worst)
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
