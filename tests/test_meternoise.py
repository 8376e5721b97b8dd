# ----------------------------------------------------------------------
# test_meternoise.py  meter noise of the detector readout
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from chuq import meternoise, readout

FREQ      = np.logspace(-3, 5, 81)
WIDE_FREQ = np.logspace(-5, 6, 111)
WHITE     = 1e-8
FLICKER   = 1e-12
DRAWS     = 40000
SEED      = 20240611
ONE_SIGMA = 100 * 0.5 * (1 + math.erf(1 / math.sqrt(2)))


def white(freq=FREQ, level=WHITE):
    return np.full(len(freq), level)


def flicker(freq=FREQ, level=FLICKER):
    return np.sqrt(level / freq)


def powers_for(amp_db, phase_deg, gain=1e-3):
    """Corrected readings of ideal square-law detectors."""
    p_i = gain
    p_q = gain / 10 ** (amp_db / 10)
    p_s = p_i + p_q + 2 * math.sqrt(p_i * p_q) * math.cos(math.radians(90 + phase_deg))
    return {"i": p_i, "q": p_q, "s": p_s}


def slope(powers, code, which, step=1e-9):
    """Change of readout.imbalance for a reading, by central difference."""
    zero = {key: 0.0 for key in readout.CODES}
    upper, lower = dict(powers), dict(powers)
    upper[code] += step
    lower[code] -= step
    return (readout.imbalance(zero, upper)[which] - readout.imbalance(zero, lower)[which]) / (2 * step)


def dense_rms(freq, density, timing, top):
    """Reference rms on a linear grid with the closed form of the sequence.

    Above top the sequence factor is replaced by its mean 1 / pairs,
    which holds while no lag equals the aperture.
    """
    pairs = timing.pairs
    span = (2 * pairs - 1) * timing.spacing + timing.aperture
    grid = np.arange(freq[0], top, 1 / (32 * span))
    psd = np.exp(np.interp(np.log(grid), np.log(freq), 2 * np.log(density)))
    theta = 2 * math.pi * grid * timing.spacing
    half = np.cos(theta / 2)
    near = np.abs(half) < 1e-9
    sequence = np.where(near, 4.0, np.sin(pairs * theta) ** 2 / (pairs * np.where(near, 1.0, half)) ** 2)
    values = psd * np.sinc(grid * timing.aperture) ** 2 * sequence
    variance = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))

    tail = np.geomspace(grid[-1], freq[-1], 4000)
    psd = np.exp(np.interp(np.log(tail), np.log(freq), 2 * np.log(density)))
    values = psd / (math.pi * tail * timing.aperture) ** 2 / pairs
    variance += np.sum((values[1:] + values[:-1]) / 2 * np.diff(tail))
    return math.sqrt(variance)


def write_spectrum(path, rows):
    path.write_text("".join(" ".join(f"{value:.12e}" if isinstance(value, float) else str(value)
                                     for value in row) + "\n" for row in rows))
    return path


# ======================================================================
# Spectrum file
# ======================================================================

def test_read_spectrum_round_trip(tmp_path):
    density = flicker()
    path = write_spectrum(tmp_path / "onoise.dat", zip(FREQ.tolist(), density.tolist()))
    freq, read = meternoise.read_spectrum(path)
    assert isinstance(freq, np.ndarray) and isinstance(read, np.ndarray)
    assert freq == pytest.approx(FREQ, rel=1e-11)
    assert read == pytest.approx(density, rel=1e-11)


def rows_with(change):
    rows = [[f, d] for f, d in zip(FREQ[:20].tolist(), flicker(FREQ[:20]).tolist())]
    change(rows)
    return rows


GARBLED = {
    "text value":      lambda rows: rows[5].__setitem__(1, "n/a"),
    "three columns":   lambda rows: rows[5].append(1.0),
    "one column":      lambda rows: rows[5].pop(),
    "decreasing freq": lambda rows: rows[5].__setitem__(0, rows[4][0] / 2),
    "repeated freq":   lambda rows: rows[5].__setitem__(0, rows[4][0]),
    "zero density":    lambda rows: rows[5].__setitem__(1, 0.0),
    "negative freq":   lambda rows: rows[0].__setitem__(0, -1e-3),
    "infinite value":  lambda rows: rows[5].__setitem__(1, "inf"),
    "nan value":       lambda rows: rows[5].__setitem__(1, "nan"),
    "nine rows":       lambda rows: rows.__delitem__(slice(9, None)),
}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_garbled_spectrum_fails(tmp_path, fault):
    path = write_spectrum(tmp_path / "onoise.dat", rows_with(GARBLED[fault]))
    with pytest.raises(ValueError):
        meternoise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        meternoise.read_spectrum(tmp_path / "none.dat")


# ======================================================================
# Meter timing
# ======================================================================

@pytest.mark.parametrize("aperture, spacing, pairs", [
    (0.0, 0.1, 1), (-0.02, 0.1, 1), (math.nan, 0.1, 1), (0.02, math.inf, 1),
    (0.02, 0.01, 1), (0.02, 0.06, 0), (0.02, 0.06, 1.5), (0.02, 0.06, True),
])
def test_bad_timing(aperture, spacing, pairs):
    with pytest.raises(ValueError):
        meternoise.Timing(aperture, spacing, pairs)


def test_sequence_starts_with_off():
    times, weights = meternoise.Timing(0.02, 0.06, 2).sequence()
    assert times == pytest.approx([0.0, 0.06, 0.12, 0.18])
    assert weights == pytest.approx([-0.5, 0.5, -0.5, 0.5])


@pytest.mark.parametrize("freq, density", [
    (FREQ, np.where(FREQ > 1, np.nan, flicker())),
    (FREQ[::-1], flicker()),
    (FREQ, -flicker()),
    (FREQ, flicker()[:-1]),
])
def test_reading_rms_rejects_bad_spectrum(freq, density):
    with pytest.raises(ValueError):
        meternoise.reading_rms(freq, density, meternoise.Timing(0.02, 0.06, 1))


# ======================================================================
# White noise
# ======================================================================

@pytest.mark.parametrize("aperture, spacing", [(0.02, 0.02), (0.02, 0.1), (0.2, 1.0)])
def test_white_one_pair(aperture, spacing):
    rms = meternoise.reading_rms(FREQ, white(), meternoise.Timing(aperture, spacing, 1))
    assert rms == pytest.approx(math.sqrt(WHITE ** 2 / aperture), rel=0.01)


@pytest.mark.parametrize("pairs", [4, 60])
def test_white_pairs(pairs):
    rms = meternoise.reading_rms(FREQ, white(), meternoise.Timing(0.02, 0.06, pairs))
    assert rms == pytest.approx(math.sqrt(WHITE ** 2 / (pairs * 0.02)), rel=0.01)


# ======================================================================
# Flicker noise
# ======================================================================

def test_flicker_scales_with_timing():
    density = flicker(WIDE_FREQ)
    rms = [meternoise.reading_rms(WIDE_FREQ, density, meternoise.Timing(aperture, spacing, 1))
           for aperture, spacing in ((0.2, 1.0), (0.02, 0.1), (0.002, 0.01))]
    assert rms[1] == pytest.approx(rms[0], rel=0.01)
    assert rms[2] == pytest.approx(rms[0], rel=0.01)


def test_flicker_grows_with_spacing():
    near = meternoise.reading_rms(FREQ, flicker(), meternoise.Timing(0.02, 0.02, 1))
    far = meternoise.reading_rms(FREQ, flicker(), meternoise.Timing(0.02, 0.1, 1))
    assert far > near


def test_flicker_falls_with_pairs():
    one = meternoise.reading_rms(FREQ, flicker(), meternoise.Timing(0.02, 0.06, 1))
    four = meternoise.reading_rms(FREQ, flicker(), meternoise.Timing(0.02, 0.06, 4))
    assert four < 0.8 * one


def test_flicker_band_start_does_not_matter():
    timing = meternoise.Timing(0.2, 1.0, 1)
    wide = meternoise.reading_rms(WIDE_FREQ, flicker(WIDE_FREQ), timing)
    narrow = meternoise.reading_rms(FREQ, flicker(), timing)
    assert narrow == pytest.approx(wide, rel=0.01)


# ======================================================================
# Against a dense grid
# ======================================================================

@pytest.mark.parametrize("density", [flicker(), np.sqrt(WHITE ** 2 * (1 + 100 / FREQ))],
                         ids=["flicker", "corner"])
@pytest.mark.parametrize("pairs", [1, 60])
def test_against_dense_grid(density, pairs):
    timing = meternoise.Timing(0.02, 0.06, pairs)
    rms = meternoise.reading_rms(FREQ, density, timing)
    assert rms == pytest.approx(dense_rms(FREQ, density, timing, top=3e3), rel=0.005)


# ======================================================================
# Vectorised readout
# ======================================================================

def test_imbalance_matches_readout():
    cases = [powers_for(0.5, 3.0), powers_for(-0.5, -183.0), powers_for(0.0, -3.0),
             powers_for(1.2, 40.0, gain=2e-6), powers_for(-2.0, -60.0, gain=5e-2)]
    amp_db, phase_deg = meternoise.imbalance(*(np.array([case[code] for case in cases])
                                               for code in readout.CODES))
    zero = {code: 0.0 for code in readout.CODES}
    for index, case in enumerate(cases):
        expected_amp, expected_phase = readout.imbalance(zero, case)
        assert amp_db[index] == pytest.approx(expected_amp, abs=1e-9)
        assert phase_deg[index] == pytest.approx(expected_phase, abs=1e-9)


@pytest.mark.parametrize("powers", [
    {"i": -1e-3, "q": 1e-3, "s": 2e-3},
    {"i": 1e-3, "q": 0.0, "s": 2e-3},
    {"i": 1e-3, "q": 1e-3, "s": -1e-6},
    {"i": 1e-3, "q": 1e-3, "s": 0.0},
    {"i": 1e-3, "q": 1e-3, "s": 5e-3},
])
def test_imbalance_gives_nan_where_readout_fails(powers):
    zero = {code: 0.0 for code in readout.CODES}
    with pytest.raises(readout.ReadoutError):
        readout.imbalance(zero, powers)
    amp_db, phase_deg = meternoise.imbalance(powers["i"], powers["q"], powers["s"])
    assert np.isnan(amp_db) and np.isnan(phase_deg)


# ======================================================================
# Readout errors
# ======================================================================

ZERO_SIGMAS = {"i": 0.0, "q": 0.0, "s": 0.0}


def test_errors_without_noise_are_derived_less_sparam():
    amp_error, phase_error = meternoise.readout_errors(powers_for(0.5, 3.0), ZERO_SIGMAS, 0.4, -183.0, 5, 1)
    assert len(amp_error) == 5 and len(phase_error) == 5
    assert amp_error == pytest.approx(np.full(5, 0.1), abs=1e-9)
    assert phase_error == pytest.approx(np.zeros(5), abs=1e-9)

    amp_error, phase_error = meternoise.readout_errors(powers_for(-0.5, -3.0), ZERO_SIGMAS, 0.0, 0.0, 3, 1)
    assert amp_error == pytest.approx(np.full(3, -0.5), abs=1e-9)
    assert phase_error == pytest.approx(np.full(3, -3.0), abs=1e-9)


@pytest.mark.parametrize("powers", [
    {"i": -1e-3, "q": 1e-3, "s": 2e-3},
    {"i": 1e-3, "q": 1e-3, "s": 5e-3},
])
def test_failed_draws_are_infinite(powers):
    amp_error, phase_error = meternoise.readout_errors(powers, ZERO_SIGMAS, 0.0, 0.0, 4, 1)
    assert np.all(amp_error == np.inf) and np.all(phase_error == np.inf)
    assert meternoise.error_bound(phase_error) == math.inf


def test_errors_spread_follows_sensitivity():
    powers = powers_for(0.3, 3.0)
    sigmas = {"i": 0.0, "q": 0.0, "s": 2e-6}
    _, phase_error = meternoise.readout_errors(powers, sigmas, 0.3, 3.0, DRAWS, SEED)
    spread = abs(slope(powers, "s", 1)) * sigmas["s"]
    assert np.std(phase_error) == pytest.approx(spread, rel=0.02)
    assert meternoise.error_bound(phase_error) == pytest.approx(1.96 * spread, rel=0.03)


def test_errors_repeat_with_seed():
    sigmas = {"i": 1e-6, "q": 1e-6, "s": 1e-6}
    first = meternoise.readout_errors(powers_for(0.3, 3.0), sigmas, 0.0, 0.0, 100, 7)
    second = meternoise.readout_errors(powers_for(0.3, 3.0), sigmas, 0.0, 0.0, 100, 7)
    other = meternoise.readout_errors(powers_for(0.3, 3.0), sigmas, 0.0, 0.0, 100, 8)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    assert not np.array_equal(first[1], other[1])


# ======================================================================
# Error bound
# ======================================================================

def test_error_bound_of_normal():
    errors = np.random.default_rng(SEED).standard_normal(200000)
    assert meternoise.error_bound(errors) == pytest.approx(1.96, rel=0.02)


def test_error_bound_of_shifted_normal():
    shift = 1.0
    errors = shift + np.random.default_rng(SEED).standard_normal(200000)

    def covered(bound):
        return 0.5 * (math.erf((bound - shift) / math.sqrt(2)) - math.erf((-bound - shift) / math.sqrt(2)))

    low, high = 0.0, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if covered(middle) < 0.95 else (low, middle)
    assert meternoise.error_bound(errors) == pytest.approx(low, rel=0.02)
    assert meternoise.error_bound(-errors) == pytest.approx(low, rel=0.02)


def test_error_bound_counts_failures():
    errors = np.concatenate([np.zeros(94), np.full(6, np.inf)])
    assert meternoise.error_bound(errors) == math.inf
    assert meternoise.error_bound(errors[2:], share=0.9) == 0.0


@pytest.mark.parametrize("errors, share", [
    ([], 0.95), ([1.0, math.nan], 0.95), ([1.0, 2.0], 0.0), ([1.0, 2.0], 1.5),
])
def test_error_bound_rejects(errors, share):
    with pytest.raises(ValueError):
        meternoise.error_bound(errors, share)


# ======================================================================
# Pass share
# ======================================================================

LIMITS     = {"amplitude_db": 0.5, "phase_deg": 3.0, "gain_control_db": 20.0}
LOW        = {"i": 1e-6, "q": 1e-6}
ZERO_LOW   = {"i": 0.0, "q": 0.0}


def share(powers, low_powers=LOW, sigmas=ZERO_SIGMAS, low_sigmas=ZERO_LOW, limits=LIMITS, draws=DRAWS):
    return meternoise.pass_share(powers, sigmas, low_powers, low_sigmas, limits, draws, SEED)


@pytest.mark.parametrize("correction, passed", [((0.0, 1.5), 100.0), ((0.0, -1.5), 0.0),
                                                 ((0.4, 0.0), 100.0), ((-0.4, 0.0), 0.0)])
def test_correction_is_taken_off_before_the_limits(correction, passed):
    # 0.7 dB and 3.5 degrees: outside both limits until the correction comes off
    powers = powers_for(0.7, 2.0) if correction[0] else powers_for(0.3, 3.5)
    result = meternoise.pass_share(powers, ZERO_SIGMAS, LOW, ZERO_LOW, LIMITS, 100, SEED, correction=correction)
    assert result == passed


def test_die_inside_every_limit_passes():
    assert share(powers_for(0.3, 2.0), draws=100) == 100.0
    assert share(powers_for(-0.3, -2.0), draws=100) == 100.0


@pytest.mark.parametrize("amp_db, phase_deg, low_powers", [
    (0.6, 2.0, LOW),
    (-0.6, 2.0, LOW),
    (0.3, 3.5, LOW),
    (0.3, -3.5, LOW),
    (0.3, 2.0, {"i": 2e-5, "q": 1e-6}),
    (0.3, 2.0, {"i": 1e-6, "q": 2e-5}),
], ids=["amp high", "amp low", "phase high", "phase low", "gain control i", "gain control q"])
def test_die_outside_one_limit_fails(amp_db, phase_deg, low_powers):
    assert share(powers_for(amp_db, phase_deg), low_powers, draws=100) == 0.0


@pytest.mark.parametrize("low_powers", [{"i": 0.0, "q": 0.0}, {"i": -2e-5, "q": 1e-6}, {"i": 1e-6, "q": -2e-5}])
def test_low_gain_reading_under_zero_passes(low_powers):
    assert share(powers_for(0.3, 2.0), low_powers, draws=100) == 100.0


@pytest.mark.parametrize("powers", [
    {"i": 0.0, "q": 1e-3, "s": 2e-3},
    {"i": 1e-3, "q": -1e-3, "s": 2e-3},
    {"i": 1e-3, "q": 1e-3, "s": 5e-3},
])
def test_bad_max_gain_reading_fails(powers):
    loose = {"amplitude_db": 100.0, "phase_deg": 180.0, "gain_control_db": -100.0}
    assert share(powers, limits=loose, draws=100) == 0.0


def test_phase_margin_of_one_sigma():
    powers = powers_for(0.0, 2.0)
    sigmas = {"i": 0.0, "q": 0.0, "s": 1e-6}
    spread = abs(slope(powers, "s", 1)) * sigmas["s"]
    limits = dict(LIMITS, phase_deg=2.0 + spread)
    assert share(powers, sigmas=sigmas, limits=limits) == pytest.approx(ONE_SIGMA, abs=1.5)


def test_phase_margin_on_both_sides():
    powers = powers_for(0.0, 0.0)
    sigmas = {"i": 0.0, "q": 0.0, "s": 1e-6}
    spread = abs(slope(powers, "s", 1)) * sigmas["s"]
    limits = dict(LIMITS, phase_deg=spread)
    assert share(powers, sigmas=sigmas, limits=limits) == pytest.approx(2 * ONE_SIGMA - 100, abs=1.5)


def test_amplitude_margin_of_one_sigma():
    powers = powers_for(-0.3, 0.0)
    sigmas = {"i": 0.0, "q": 2e-6, "s": 0.0}
    spread = abs(slope(powers, "q", 0)) * sigmas["q"]
    limits = dict(LIMITS, amplitude_db=0.3 + spread)
    assert share(powers, sigmas=sigmas, limits=limits) == pytest.approx(ONE_SIGMA, abs=1.5)


@pytest.mark.parametrize("code", ["i", "q"])
def test_gain_control_margin_of_one_sigma(code):
    powers = powers_for(0.3, 2.0)
    spread = 2e-7
    low_powers = dict(LOW)
    low_powers[code] = powers[code] * 10 ** (-LIMITS["gain_control_db"] / 10) - spread
    low_sigmas = dict(ZERO_LOW, **{code: spread})
    assert share(powers, low_powers, low_sigmas=low_sigmas) == pytest.approx(ONE_SIGMA, abs=1.5)


# ======================================================================
# Bad inputs
# ======================================================================

GOOD = {
    "powers":     powers_for(0.3, 2.0),
    "sigmas":     {"i": 1e-6, "q": 1e-6, "s": 1e-6},
    "low_powers": dict(LOW),
    "low_sigmas": {"i": 1e-7, "q": 1e-7},
    "limits":     dict(LIMITS),
    "draws":      10,
    "seed":       1,
}


def changed(name, key=None, value=None):
    arguments = {argument: (dict(item) if isinstance(item, dict) else item) for argument, item in GOOD.items()}
    if key is None:
        arguments[name] = value
    elif value is None:
        del arguments[name][key]
    else:
        arguments[name][key] = value
    return arguments


BAD = [
    ("powers", "s", None), ("sigmas", "i", None), ("powers", "q", math.nan),
    ("sigmas", "q", -1e-6), ("sigmas", "s", math.inf), ("powers", "i", "high"),
    ("draws", None, 0), ("draws", None, 2.5), ("seed", None, -1),
]
BAD_SHARE = BAD + [
    ("low_powers", "q", None), ("low_sigmas", "i", None), ("low_sigmas", "q", -1e-7),
    ("low_powers", "i", math.inf), ("limits", "phase_deg", None),
    ("limits", "gain_control_db", None), ("limits", "amplitude_db", math.nan),
    ("limits", "amplitude_db", -0.5),
]


@pytest.mark.parametrize("name, key, value", BAD)
def test_readout_errors_rejects(name, key, value):
    arguments = changed(name, key, value)
    with pytest.raises(ValueError):
        meternoise.readout_errors(arguments["powers"], arguments["sigmas"], 0.0, 0.0,
                                  arguments["draws"], arguments["seed"])


@pytest.mark.parametrize("reference", [(math.nan, 0.0), (0.0, math.inf)])
def test_readout_errors_rejects_reference(reference):
    with pytest.raises(ValueError):
        meternoise.readout_errors(GOOD["powers"], GOOD["sigmas"], *reference, 10, 1)


@pytest.mark.parametrize("name, key, value", BAD_SHARE)
def test_pass_share_rejects(name, key, value):
    arguments = changed(name, key, value)
    with pytest.raises(ValueError):
        meternoise.pass_share(**arguments)
