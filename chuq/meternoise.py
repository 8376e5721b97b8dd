# ----------------------------------------------------------------------
# meternoise.py  die noise on DET through the tester readout
# ----------------------------------------------------------------------
"""The tester reads DET with a DC meter as off, on, off, on, ... for
each SEL code, and one corrected reading is the mean of the RF-on
readings less the mean of the RF-off readings. The die's own low
frequency noise on DET (mostly 1/f) makes that reading noisy.
reading_rms reduces the DET spectrum of an ngspice .noise run to the
rms of one corrected reading, and readout_errors and pass_share carry
that noise through the readout formulas by a fixed-seed Monte Carlo.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chuq import readout

CODES             = readout.CODES
LOW_CODES         = ("i", "q")
LIMIT_KEYS        = ("amplitude_db", "phase_deg", "gain_control_db")
MIN_SPECTRUM_ROWS = 10
POINTS_PER_DECADE = 400


class MeterNoiseError(ValueError):
    """Bad spectrum, timing or readout input."""


# ======================================================================
# Checks
# ======================================================================

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeterNoiseError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeterNoiseError(f"{name}: {value!r} is not finite")
    return number


def _levels(name, values, codes, spread=False):
    if not isinstance(values, dict):
        raise MeterNoiseError(f"{name}: expected a dict keyed {', '.join(codes)}")
    levels = []
    for code in codes:
        if code not in values:
            raise MeterNoiseError(f"{name}: no value for {code}")
        level = _number(f"{name}[{code}]", values[code])
        if spread and level < 0:
            raise MeterNoiseError(f"{name}[{code}] is {level:g}, negative")
        levels.append(level)
    return np.array(levels)


def _count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeterNoiseError(f"{name}: {value!r} is not an integer")
    if value < least:
        raise MeterNoiseError(f"{name} is {value}, under {least}")
    return int(value)


# ======================================================================
# Spectrum
# ======================================================================

def _spectrum_arrays(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise MeterNoiseError("spectrum: need two equal 1-D arrays of at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeterNoiseError("spectrum: value not finite")
    if not freq[0] > 0:
        raise MeterNoiseError(f"spectrum: frequency {freq[0]:g} Hz is not positive")
    if not np.all(np.diff(freq) > 0):
        raise MeterNoiseError("spectrum: frequencies not strictly increasing")
    if not np.all(density > 0):
        raise MeterNoiseError("spectrum: density not positive")
    return freq, density


def read_spectrum(path):
    """(freq in Hz, density in V/sqrt(Hz)) from wrdata FILE onoise_spectrum."""
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeterNoiseError(f"{path}:{number}: {len(fields)} columns, expected 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeterNoiseError(f"{path}:{number}: {line.strip()!r} is not numeric") from None
    if len(rows) < MIN_SPECTRUM_ROWS:
        raise MeterNoiseError(f"{path}: {len(rows)} rows, need {MIN_SPECTRUM_ROWS}")
    table = np.array(rows)
    try:
        return _spectrum_arrays(table[:, 0], table[:, 1])
    except MeterNoiseError as error:
        raise MeterNoiseError(f"{path}: {error}") from None


# ======================================================================
# Meter timing
# ======================================================================

@dataclass(frozen=True)
class Timing:
    aperture: float   # s, integration time of one meter reading
    spacing: float    # s, start to start of successive readings
    pairs: int        # off/on pairs in one corrected reading

    def __post_init__(self):
        aperture = _number("aperture", self.aperture)
        spacing = _number("spacing", self.spacing)
        if not aperture > 0:
            raise MeterNoiseError(f"aperture {aperture:g} s is not positive")
        if spacing < aperture:
            raise MeterNoiseError(f"spacing {spacing:g} s is under the aperture {aperture:g} s")
        _count("pairs", self.pairs)

    def sequence(self):
        """Start times and weights of the readings, off first."""
        count = 2 * self.pairs
        times = self.spacing * np.arange(count)
        weights = np.where(np.arange(count) % 2 == 1, 1.0, -1.0) / self.pairs
        return times, weights


# ======================================================================
# Reading noise
# ======================================================================
# S |H|^2 is split as S / (pi f T)^2 times sin^2(pi f T) |A(f)|^2, where
# A(f) = sum w_k exp(-j 2 pi f t_k).
# The first factor is smooth in log f. The second is a sum of cosines in
# f whose lags are the reading separations and those separations plus or
# minus T. Below 1 / span the second factor is still smooth and is taken
# point by point. Above it each cosine is integrated exactly against the
# first factor drawn as a straight line between grid points (Filon). The
# cosines are not summed where the difference nearly cancels, because
# there their terms are many orders larger than the result.

def _grid(freq, corner):
    decades = math.log10(freq[-1] / freq[0])
    count = max(2, math.ceil(decades * POINTS_PER_DECADE) + 1)
    return np.unique(np.concatenate([np.geomspace(freq[0], freq[-1], count)[1:-1],
                                     freq, [corner]]))


def _lags(times, weights, aperture):
    """Lags and amplitudes of the cosines in sin^2(pi f T) |A(f)|^2."""
    count = len(times)
    sums = np.correlate(weights, weights, mode="full")[count:]
    power = np.sum(weights ** 2)
    steps = (times[1] - times[0]) * np.arange(1, count)
    lags = np.concatenate([[0.0, aperture], steps, steps + aperture, np.abs(steps - aperture)])
    amplitudes = np.concatenate([[power / 2, -power / 2], sums, -sums / 2, -sums / 2])
    return lags, amplitudes


def _odd_moment(x):
    """(sin x - x cos x) / x^2, by its series near zero."""
    small = np.abs(x) < 1e-2
    safe = np.where(small, 1.0, x)
    exact = (np.sin(safe) - safe * np.cos(safe)) / safe ** 2
    series = x / 3 - x ** 3 / 30 + x ** 5 / 840
    return np.where(small, series, exact)


def _filon(grid, smooth, lags, amplitudes):
    middle = (grid[1:] + grid[:-1]) / 2
    half = (grid[1:] - grid[:-1]) / 2
    level = (smooth[1:] + smooth[:-1]) / 2
    slope = (smooth[1:] - smooth[:-1]) / (2 * half)

    total = 0.0
    for lag, amplitude in zip(lags, amplitudes):
        omega = 2 * math.pi * lag
        even = 2 * half * np.sinc(2 * lag * half)
        odd = 2 * half ** 2 * _odd_moment(omega * half)
        segments = level * np.cos(omega * middle) * even - slope * np.sin(omega * middle) * odd
        total += amplitude * np.sum(segments)
    return total


def reading_rms(freq, density, timing):
    """Rms in V of one corrected reading.

    The noise is stationary with the one-sided PSD density**2, drawn as
    a power law between the given points. The band is freq[0] to
    freq[-1] and nothing outside it is counted. Each meter reading is a
    box average over the aperture.
    """
    freq, density = _spectrum_arrays(freq, density)
    if not isinstance(timing, Timing):
        raise MeterNoiseError("timing: expected a Timing")
    times, weights = timing.sequence()
    times = times - times.mean()
    aperture = timing.aperture
    span = times[-1] - times[0] + aperture
    corner = min(max(1 / span, freq[0]), freq[-1])

    # smooth factor on the grid
    grid = _grid(freq, corner)
    psd = np.exp(np.interp(np.log(grid), np.log(freq), 2 * np.log(density)))
    smooth = psd / (math.pi * grid * aperture) ** 2

    # below the corner
    low = grid <= corner
    band = grid[low]
    sequence = np.exp(-2j * math.pi * np.outer(band, times)) @ weights
    shape = np.sin(math.pi * band * aperture) ** 2 * np.abs(sequence) ** 2
    values = smooth[low] * shape * band
    variance = np.sum((values[1:] + values[:-1]) / 2 * np.diff(np.log(band)))

    # above the corner
    high = grid >= corner
    if np.count_nonzero(high) > 1:
        lags, amplitudes = _lags(times, weights, aperture)
        variance += _filon(grid[high], smooth[high], lags, amplitudes)
    return math.sqrt(max(variance, 0.0))


# ======================================================================
# Readout
# ======================================================================

def imbalance(p_i, p_q, p_s):
    """readout.imbalance for arrays of corrected readings.

    Returns (amplitude dB, phase degrees), each nan where a reading is
    not positive or the acos argument lies outside -1 to 1.
    """
    p_i, p_q, p_s = np.broadcast_arrays(*(np.asarray(p, dtype=float) for p in (p_i, p_q, p_s)))
    valid = (p_i > 0) & (p_q > 0) & (p_s > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        cosine = (p_s - p_i - p_q) / (2 * np.sqrt(p_i * p_q))
        valid &= (cosine >= -1.0) & (cosine <= 1.0)
        amp_db = 10 * np.log10(p_i / p_q)
        phase_deg = np.degrees(np.arccos(cosine)) - 90
    return np.where(valid, amp_db, np.nan), np.where(valid, phase_deg, np.nan)


def _draw(levels, spreads, draws, rng):
    return levels[:, None] + spreads[:, None] * rng.standard_normal((len(levels), draws))


def readout_errors(powers, sigmas, sp_amp_db, sp_phase_deg, draws, seed):
    """(amp_error_db, phase_error_deg) of each draw, derived less S-parameter.

    A draw that gives no imbalance has +inf in both arrays.
    """
    levels = _levels("powers", powers, CODES)
    spreads = _levels("sigmas", sigmas, CODES, spread=True)
    reference_amp = _number("sp_amp_db", sp_amp_db)
    reference_phase = readout.fold_phase(_number("sp_phase_deg", sp_phase_deg))
    draws = _count("draws", draws)
    seed = _count("seed", seed, least=0)

    rng = np.random.default_rng(seed)
    amp_db, phase_deg = imbalance(*_draw(levels, spreads, draws, rng))
    failed = np.isnan(amp_db)
    return (np.where(failed, np.inf, amp_db - reference_amp),
            np.where(failed, np.inf, phase_deg - reference_phase))


def error_bound(errors, share=0.95):
    """The share quantile of |errors|, inf when failed draws reach it."""
    errors = np.abs(np.asarray(errors, dtype=float).ravel())
    if len(errors) < 1:
        raise MeterNoiseError("errors: empty")
    if np.any(np.isnan(errors)):
        raise MeterNoiseError("errors: nan")
    share = _number("share", share)
    if not 0 < share <= 1:
        raise MeterNoiseError(f"share {share:g} lies outside 0 to 1")
    rank = max(math.ceil(share * len(errors)) - 1, 0)
    return float(np.sort(errors)[rank])


# ======================================================================
# Pass share
# ======================================================================

def pass_share(powers, sigmas, low_powers, low_sigmas, limits, draws, seed, correction=(0.0, 0.0)):
    """Percent of draws that pass the amplitude, phase and gain-control checks.

    correction (dB, degrees) is taken off each drawn imbalance before
    the limits are applied, as the procedure does.

    The low-gain readings of I and Q must not exceed the same draw's
    max-gain reading less gain_control_db. The check is made on the
    ratio and not in dB, so a low-gain reading at or under zero passes.
    Such a reading only shows that the low-gain power is under the
    meter noise.
    """
    levels = _levels("powers", powers, CODES)
    spreads = _levels("sigmas", sigmas, CODES, spread=True)
    low_levels = _levels("low_powers", low_powers, LOW_CODES)
    low_spreads = _levels("low_sigmas", low_sigmas, LOW_CODES, spread=True)
    amp_limit, phase_limit, gain_control = _levels("limits", limits, LIMIT_KEYS)
    if amp_limit < 0 or phase_limit < 0:
        raise MeterNoiseError("limits: amplitude and phase limits must not be negative")
    draws = _count("draws", draws)
    seed = _count("seed", seed, least=0)

    # max gain, then low gain
    rng = np.random.default_rng(seed)
    readings = _draw(levels, spreads, draws, rng)
    low_readings = _draw(low_levels, low_spreads, draws, rng)

    amp_db, phase_deg = imbalance(*readings)
    passed = np.abs(amp_db - float(correction[0])) <= amp_limit
    passed &= np.abs(phase_deg - float(correction[1])) <= phase_limit
    ceiling = 10 ** (-gain_control / 10)
    for row, code in enumerate(LOW_CODES):
        passed &= low_readings[row] <= readings[CODES.index(code)] * ceiling
    return 100.0 * np.count_nonzero(passed) / draws
