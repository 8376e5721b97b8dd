# ----------------------------------------------------------------------
# readout.py  detector readings to I/Q imbalance
# ----------------------------------------------------------------------
"""The tester reads DET for SEL 01, 10 and 11 with the RF off, which
gives the offsets, and again with 6 GHz on RFIN. With P the corrected
readings, which rise with power,

    amplitude imbalance (dB) = 10 log10(P_I / P_Q)
    phi                      = acos((P_S - P_I - P_Q) / (2 sqrt(P_I P_Q)))
    phase imbalance (deg)    = phi - 90

The detectors see only the magnitude of the I to Q angle, so phi lies
between 0 and 180 degrees.
"""

import argparse
import math
import sys

CODES = ("i", "q", "s")


class ReadoutError(ValueError):
    """The readings cannot give an imbalance."""


# ======================================================================
# Readings
# ======================================================================

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ReadoutError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ReadoutError(f"{name}: {value!r} is not finite")
    return number


def corrected(offsets, readings):
    """P_I, P_Q, P_S from the RF-off and RF-on readings, each keyed i, q, s."""
    powers = {}
    for code in CODES:
        if code not in offsets or code not in readings:
            raise ReadoutError(f"no reading for SEL code {code}")
        power = _number(f"on_{code}", readings[code]) - _number(f"off_{code}", offsets[code])
        if not power > 0:
            raise ReadoutError(f"corrected reading {code} is {power:g}, not positive")
        powers[code] = power
    return powers["i"], powers["q"], powers["s"]


# ======================================================================
# Imbalance
# ======================================================================

def imbalance(offsets, readings):
    """(amplitude imbalance in dB, phase imbalance in degrees)."""
    p_i, p_q, p_s = corrected(offsets, readings)
    cosine = (p_s - p_i - p_q) / (2 * math.sqrt(p_i * p_q))
    if not -1.0 <= cosine <= 1.0:
        raise ReadoutError(f"acos argument {cosine:g} lies outside -1 to 1")
    return 10 * math.log10(p_i / p_q), math.degrees(math.acos(cosine)) - 90


def fold_phase(phase_imbalance_deg):
    """Signed S-parameter phase imbalance as the detectors see it.

    The I to Q angle 90 + x is folded to its magnitude between 0 and 180
    degrees, less 90.
    """
    angle = (_number("phase", phase_imbalance_deg) + 90 + 180) % 360 - 180
    return abs(angle) - 90


def errors(offsets, readings, sparam_amp_db, sparam_phase_deg):
    """(amp_error_db, phase_error_deg) against the S-parameter imbalance."""
    amp_db, phase_deg = imbalance(offsets, readings)
    amp_error = abs(amp_db - _number("sparam amplitude", sparam_amp_db))
    phase_error = abs(phase_deg - fold_phase(sparam_phase_deg))
    return amp_error, phase_error


# ======================================================================
# Meter sensitivity
# ======================================================================

def meter_sensitivity(offsets, readings):
    """Largest change of the derived imbalance for 1 uV on one reading.

    Each corrected reading is an RF-on less an RF-off meter reading, so
    an error on either moves it by the same amount. Returns (dB per uV,
    degrees per uV), each the largest over the three codes.
    """
    base_amp, base_phase = imbalance(offsets, readings)
    step = 1e-6
    amp_slope = phase_slope = 0.0
    for code in CODES:
        moved = dict(readings)
        moved[code] = _number(f"on_{code}", readings[code]) + step
        amp_db, phase_deg = imbalance(offsets, moved)
        amp_slope = max(amp_slope, abs(amp_db - base_amp))
        phase_slope = max(phase_slope, abs(phase_deg - base_phase))
    return amp_slope, phase_slope


# ======================================================================
# Command line
# ======================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chuq.readout")
    parser.add_argument("--off", nargs=3, metavar=("I", "Q", "S"), required=True,
                        help="DET with RF off for SEL 01, 10, 11 (V)")
    parser.add_argument("--on", nargs=3, metavar=("I", "Q", "S"), required=True,
                        help="DET with RF on for SEL 01, 10, 11 (V)")
    parser.add_argument("--sparam", nargs=2, metavar=("AMP_DB", "PHASE_DEG"),
                        help="S-parameter imbalance to compare with")
    args = parser.parse_args(argv)

    offsets = dict(zip(CODES, args.off))
    readings = dict(zip(CODES, args.on))
    try:
        amp_db, phase_deg = imbalance(offsets, readings)
        print(f"amp_imbalance_db = {amp_db:.6g}")
        print(f"phase_imbalance_deg = {phase_deg:.6g}")
        amp_slope, phase_slope = meter_sensitivity(offsets, readings)
        print(f"amp_db_per_uv = {amp_slope:.4g}")
        print(f"phase_deg_per_uv = {phase_slope:.4g}")
        if args.sparam:
            amp_error, phase_error = errors(offsets, readings, *args.sparam)
            print(f"amp_error_db = {amp_error:.6g}")
            print(f"phase_error_deg = {phase_error:.6g}")
    except ReadoutError as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
