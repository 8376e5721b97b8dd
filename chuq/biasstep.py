# ----------------------------------------------------------------------
# biasstep.py  stage currents and helper-loop steps of the core
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from . import sparam
from .post import read_table, run_folder
from .testmode import measures

COLUMNS = ("stage1_i", "stage2_i", "stage1_q", "stage2_q", "bias1", "bias2")
STAGES = COLUMNS[:4]

# ======================================================================
# Schedule of bias_step.sp
# ======================================================================
IGC_STEP = 2.0e-6
IREF_STEP = 3.0e-6
MIN_GAIN = 4.0e-6
END = 5.0e-6
READ = 0.2e-6
GUARD = 10e-9

TARGETS_MA = {
    "igc100": {"stage1_i": 3.0, "stage1_q": 3.0, "stage2_i": 4.0, "stage2_q": 4.0},
    "igc10":  {"stage1_i": 0.3, "stage1_q": 0.3, "stage2_i": 4.0, "stage2_q": 4.0},
}
WINDOWS = {"igc100": IGC_STEP, "igc10": END}

# the signals that each loop drives
LOOPS = {
    "igc":  (IGC_STEP, IREF_STEP, ("stage1_i", "stage1_q", "bias1")),
    "iref": (IREF_STEP, MIN_GAIN, ("stage2_i", "stage2_q", "bias2")),
}


def mean(time, value, start, stop):
    """Time average of value from start to stop, trapezoidal."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than three points from {start:g} to {stop:g} s")
    if time[inside][0] > start + 0.01 * (stop - start) or time[inside][-1] < stop - 0.01 * (stop - start):
        raise ValueError(f"the run does not cover {start:g} to {stop:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settled(time, value, stop):
    """Mean over the read window that ends GUARD before stop."""
    return mean(time, value, stop - GUARD - READ, stop - GUARD)


def drift(time, value, stop):
    """Change across the read window ending GUARD before stop, from its two halves."""
    end = stop - GUARD
    half = READ / 2
    return 2.0 * (mean(time, value, end - half, end) - mean(time, value, end - READ, end - half))


def step_response(time, value, step, stop):
    """(overshoot, ringing) of a step response, each in % of the settled change.

    The levels before the step and at the end of its window are read over
    READ. The overshoot is the furthest excursion past the settled value,
    and the ringing the furthest excursion back past it after that peak.
    A response that never passes its settled value gives zero for both.
    """
    initial = settled(time, value, step)
    final = settled(time, value, stop)
    change = final - initial
    if abs(change) < 1e-3 * max(abs(initial), abs(final)):
        raise ValueError(f"no step response at {step:g} s")
    inside = (time >= step) & (time <= stop - GUARD)
    past = (value[inside] - final) / change
    peak = int(np.argmax(past))
    overshoot = max(0.0, 100.0 * past[peak])
    ringing = max(0.0, -100.0 * float(np.min(past[peak:]))) if overshoot > 0 else 0.0
    return overshoot, ringing


def figures(folder):
    time, values = read_table(Path(folder) / "bias.dat", len(COLUMNS))
    if time[-1] < END * (1 - 1e-6):
        raise ValueError(f"bias.dat ends at {time[-1]:g} s, before {END:g} s")
    signal = dict(zip(COLUMNS, values.T))
    result = {}

    for level, stop in WINDOWS.items():
        errors, drifts = [], []
        for stage in STAGES:
            current = 1e3 * settled(time, signal[stage], stop)
            target = TARGETS_MA[level][stage]
            result[f"{stage}_{level}_ma"] = current
            errors.append(100.0 * abs(current / target - 1.0))
            drifts.append(100.0 * abs(1e3 * drift(time, signal[stage], stop)) / target)
        result[f"stage_error_{level}_pct"] = max(errors)
        result[f"stage_drift_{level}_pct"] = max(drifts)

    log = Path(folder) / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no log")
    off = measures(log.read_text(errors="replace"), tuple("off_" + stage for stage in STAGES))
    for stage in STAGES:
        result[f"{stage}_off_ua"] = 1e6 * off["off_" + stage]
    result["stage_off_ua"] = max(abs(value) for value in off.values()) * 1e6

    for loop, (step, stop, names) in LOOPS.items():
        for name in names:
            overshoot, ringing = step_response(time, signal[name], step, stop)
            result[f"overshoot_{loop}_{name}_pct"] = overshoot
            result[f"ringing_{loop}_{name}_pct"] = ringing
        for kind in ("overshoot", "ringing"):
            result[f"{kind}_{loop}_pct"] = max(result[f"{kind}_{loop}_{name}_pct"] for name in names)
    for kind in ("overshoot", "ringing"):
        result[f"{kind}_pct"] = max(result[f"{kind}_igc_pct"], result[f"{kind}_iref_pct"])
    return result


def main():
    try:
        sparam.print_figures(figures(run_folder()))
    except (OSError, ValueError) as error:
        print(f"biasstep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
