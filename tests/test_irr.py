# ----------------------------------------------------------------------
# test_irr.py  one-bin Fourier and image rejection
# ----------------------------------------------------------------------
import numpy as np
import pytest

from chuq import irr

FREQ = 6e9
TIME = np.arange(0, 40e-9, 1 / FREQ / 40)


def tone(amplitude, degrees, freq=FREQ):
    return amplitude * np.cos(2 * np.pi * freq * TIME + np.radians(degrees))


# ======================================================================
# One bin
# ======================================================================

def test_one_bin_known_amplitude_and_phase():
    amp = irr.one_bin(TIME, tone(0.08, 30), FREQ, 10e-9)
    assert abs(amp) == pytest.approx(0.08, rel=1e-6)
    assert np.degrees(np.angle(amp)) == pytest.approx(30, abs=1e-4)


def test_one_bin_rejects_other_tone_and_offset():
    signal = tone(0.05, -40) + 0.3 + tone(0.2, 0, 2 * FREQ)
    amp = irr.one_bin(TIME, signal, FREQ, 10e-9)
    assert abs(amp) == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("time, value", [
    (TIME[:5], tone(0.1, 0)[:5]),
    (TIME, tone(0.1, 0)[:-1]),
    (np.r_[TIME[:100], TIME[101:]], np.r_[tone(0.1, 0)[:100], tone(0.1, 0)[101:]]),
    (TIME, np.where(TIME > 20e-9, np.nan, tone(0.1, 0))),
])
def test_one_bin_refuses_bad_samples(time, value):
    with pytest.raises(ValueError):
        irr.one_bin(time, value, FREQ, 10e-9)


def test_one_bin_needs_whole_periods_after_settling():
    with pytest.raises(ValueError):
        irr.one_bin(TIME, tone(0.1, 0), FREQ, 39.9e-9)


# ======================================================================
# Image rejection
# ======================================================================

def test_irr_known_answer_at_the_limit_pair():
    i_amp = irr.one_bin(TIME, tone(0.1, 0), FREQ, 10e-9)
    q_amp = irr.one_bin(TIME, tone(0.1 * 10 ** (-1 / 20), -95), FREQ, 10e-9)
    assert irr.image_rejection_db(i_amp, q_amp) == pytest.approx(22.829, abs=0.01)
    assert irr.irr_from_imbalance(1.0, 5.0) == pytest.approx(22.829, abs=0.01)


def test_irr_same_for_either_channel_larger():
    big = irr.image_rejection_db(1.0, 0.8 * np.exp(-1j * np.pi / 2))
    small = irr.image_rejection_db(0.8, 1.0 * np.exp(-1j * np.pi / 2))
    assert big == pytest.approx(small, abs=1e-9)
    assert big == pytest.approx(19.08, abs=0.01)


def test_irr_swapped_quadrature_is_negative():
    assert irr.image_rejection_db(1.0, 0.99 * np.exp(1j * np.radians(88))) < -20


def test_irr_perfect_pair_is_not_a_number():
    with pytest.raises(ValueError):
        irr.image_rejection_db(1.0, -1j)
