# ----------------------------------------------------------------------
# stability.py  least Edwards-Sinsky mu of the channel amplifier
# ----------------------------------------------------------------------

import math
import sys

import numpy as np

from chuq import sparam
from chuq.post import run_folder

LEVELS = ("igc100", "igc10")


def level_mu(folder, level):
    """Frequency and mu of one gain-control level from its two port files."""
    freq, s = sparam.read_ports(folder, 2, stem=f"{level}_port")
    mu = sparam.mu_edwards_sinsky(s)
    if not np.all(np.isfinite(mu)):
        raise ValueError(f"{level}: mu is not finite at some frequency")
    return freq, mu


def figures(folder):
    """mu_min over both levels, each level's own least mu, and where it falls."""
    found = {}
    for level in LEVELS:
        freq, mu = level_mu(folder, level)
        worst = int(np.argmin(mu))
        found[level] = (float(mu[worst]), float(freq[worst]))

    result = {"mu_min": min(value for value, _ in found.values())}
    for level, (value, freq) in found.items():
        result[f"mu_min_{level}"] = value
        result[f"mu_min_freq_{level}_ghz"] = freq / 1e9
    return result


def main():
    try:
        result = figures(run_folder())
        if not all(math.isfinite(value) for value in result.values()):
            raise ValueError("a figure is not finite")
        sparam.print_figures(result)
    except (OSError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
