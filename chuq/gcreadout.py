# ----------------------------------------------------------------------
# gcreadout.py  gain-control range from detector readings
# ----------------------------------------------------------------------
import math
import sys
from pathlib import Path

from . import post, sparam
from .testmode import measures

CHANNELS = ("i", "q")
NAMES = tuple(f"{state}{igc}_{channel}" for igc in (100, 10) for state in ("off", "on")
              for channel in CHANNELS)

def detector_range_db(values, step_db=0.0):
    """Range of each channel from its corrected readings, in dB.

    The detectors are square-law, so a corrected reading is proportional
    to power, and the low-gain readings taken step_db higher in RF are
    scaled back by it.
    """
    ranges = {}
    for channel in CHANNELS:
        high = values[f"on100_{channel}"] - values[f"off100_{channel}"]
        low = values[f"on10_{channel}"] - values[f"off10_{channel}"]
        if not (high > 0 and low > 0):
            raise ValueError(f"channel {channel}: a corrected reading is not positive")
        ranges[channel] = 10 * math.log10(high / low) + step_db
    return ranges


def ac_range_db(folder):
    high = post.gain_at(Path(folder) / "ac100.dat")
    low = post.gain_at(Path(folder) / "ac10.dat")
    return dict(zip(CHANNELS, (float(value) for value in high - low)))


def figures(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no run log")
    values = measures(log.read_text(), NAMES)
    detector = detector_range_db(values)
    reference = ac_range_db(folder)
    result = {}
    for channel in CHANNELS:
        result[f"range_det_{channel}_db"] = detector[channel]
        result[f"range_ac_{channel}_db"] = reference[channel]
        result[f"low_reading_{channel}_uv"] = 1e6 * (values[f"on10_{channel}"] - values[f"off10_{channel}"])
    result["range_error_db"] = max(abs(detector[c] - reference[c]) for c in CHANNELS)
    return result


def main():
    try:
        result = figures(post.run_folder())
    except (OSError, ValueError, KeyError) as error:
        print(f"gcreadout failed: {error}", file=sys.stderr)
        return 1
    sparam.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
