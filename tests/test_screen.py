# ----------------------------------------------------------------------
# test_screen.py  wafer screen over the band
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from chuq import screen

LIMITS = {"amplitude_db": 0.7, "phase_deg": 2.5, "gain_control_db": 8.2}
DRAWS  = 20000
SEED   = 7


def gates_for(amp_db, phase_deg, scale=1.0):
    """Gate-source voltages of the I, Q and sum nodes for a pair of
    outputs with the given imbalance, Q lagging I."""
    i = scale
    q = scale * 10 ** (-np.asarray(amp_db) / 20) * np.exp(-1j * np.radians(90 + np.asarray(phase_deg)))
    return {"i": i / 2 * np.ones_like(q), "q": q / 2, "s": (i + q) / 2}


def calibrated(band, gain=2.0):
    """Readings at a calibration drive equal to the first band step."""
    cal_gates = {code: band[code][0] for code in band}
    cal_powers = {code: gain * abs(cal_gates[code]) ** 2 for code in band}
    return cal_powers, cal_gates


# ======================================================================
# band_powers and band_imbalance
# ======================================================================

def test_band_readings_recover_the_imbalance_at_every_step():
    amp = np.array([0.0, 0.4, -0.3])
    phase = np.array([1.0, -2.0, 3.5])
    band = gates_for(amp, phase)
    cal_powers, cal_gates = calibrated(band)
    amp_db, phase_deg = screen.band_imbalance(screen.band_powers(cal_powers, cal_gates, band, level=1.0))
    assert np.allclose(amp_db, amp, atol=1e-9)
    assert np.allclose(phase_deg, phase, atol=1e-9)


def test_band_readings_scale_with_the_square_of_the_level_and_the_gate():
    band = gates_for([0.0, 0.0], [0.0, 0.0])
    band = {code: values * np.array([1.0, 2.0]) for code, values in band.items()}
    cal_powers, cal_gates = calibrated(band, gain=3.0)
    powers = screen.band_powers(cal_powers, cal_gates, band, level=0.5)
    assert powers["i"][0] == pytest.approx(cal_powers["i"] * 0.25)
    assert powers["i"][1] == pytest.approx(cal_powers["i"])


def test_a_detector_gain_error_moves_the_derived_phase():
    band = gates_for([0.0], [0.0])
    cal_powers, cal_gates = calibrated(band)
    cal_powers["s"] *= 1.02
    _, phase_deg = screen.band_imbalance(screen.band_powers(cal_powers, cal_gates, band, level=1.0))
    # a sum reading 2 % high reads the angle under 90 by asin(0.02) radians
    assert phase_deg[0] == pytest.approx(-math.degrees(math.asin(0.02)), abs=1e-6)


@pytest.mark.parametrize("bad", [
    {"cal_powers": {"i": 1.0, "q": 1.0}},
    {"cal_powers": {"i": 1.0, "q": 1.0, "s": -1.0}},
    {"cal_gates": {"i": 0.0, "q": 1.0, "s": 1.0}},
    {"band_gates": {"i": [1.0], "q": [1.0, 2.0], "s": [1.0]}},
    {"band_gates": {"i": [float("nan")], "q": [1.0], "s": [1.0]}},
    {"level": 0.0},
])
def test_band_powers_refuses_bad_input(bad):
    arguments = {"cal_powers": {"i": 1.0, "q": 1.0, "s": 2.0}, "cal_gates": {"i": 1.0, "q": 1.0, "s": 1.0},
                 "band_gates": {"i": [1.0], "q": [1.0], "s": [1.0]}, "level": 1.0}
    arguments.update(bad)
    with pytest.raises(screen.ScreenError):
        screen.band_powers(**arguments)


# ======================================================================
# passes and band_pass_share
# ======================================================================

def test_passes_takes_both_signs_and_both_limits():
    amp = np.array([0.69, -0.69, 0.71, 0.0, 0.0])
    phase = np.array([2.4, -2.4, 0.0, 2.6, -2.6])
    assert list(screen.passes(amp, phase, LIMITS)) == [True, True, False, False, False]


def test_one_failing_step_fails_the_die_in_either_position():
    for order in ([1.0, 3.0], [3.0, 1.0]):
        band = gates_for([0.0, 0.0], order)
        cal_powers, cal_gates = calibrated(band)
        powers = screen.band_powers(cal_powers, cal_gates, band, level=1.0)
        zero = {code: 0.0 for code in screen.CODES}
        assert screen.band_pass_share(powers, zero, LIMITS, 100, SEED) == 0.0


def test_a_die_on_the_phase_limit_passes_half_the_draws():
    band = gates_for([0.0], [2.5])
    cal_powers, cal_gates = calibrated(band)
    powers = screen.band_powers(cal_powers, cal_gates, band, level=1.0)
    sigma = 1e-3 * powers["i"][0]
    share = screen.band_pass_share(powers, {code: sigma for code in screen.CODES}, LIMITS, DRAWS, SEED)
    assert share == pytest.approx(50.0, abs=2.0)


def test_independent_steps_multiply_their_pass_shares():
    band = gates_for([0.0, 0.0], [2.5, 2.5])
    cal_powers, cal_gates = calibrated(band)
    powers = screen.band_powers(cal_powers, cal_gates, band, level=1.0)
    sigma = 1e-3 * powers["i"][0]
    share = screen.band_pass_share(powers, {code: sigma for code in screen.CODES}, LIMITS, DRAWS, SEED)
    assert share == pytest.approx(25.0, abs=2.0)


def test_noise_bound_grows_with_the_noise():
    band = gates_for([0.0], [0.0])
    cal_powers, cal_gates = calibrated(band)
    powers = screen.band_powers(cal_powers, cal_gates, band, level=1.0)
    small = screen.noise_error_bound(powers, {c: 1e-3 * powers["i"][0] for c in screen.CODES}, DRAWS, SEED)
    large = screen.noise_error_bound(powers, {c: 2e-3 * powers["i"][0] for c in screen.CODES}, DRAWS, SEED)
    assert large[1] == pytest.approx(2 * small[1], rel=0.05)
    assert large[0] == pytest.approx(2 * small[0], rel=0.05)


def test_band_pass_share_refuses_negative_noise():
    band = gates_for([0.0], [0.0])
    cal_powers, cal_gates = calibrated(band)
    powers = screen.band_powers(cal_powers, cal_gates, band, level=1.0)
    with pytest.raises(screen.ScreenError):
        screen.band_pass_share(powers, {"i": 1e-6, "q": -1e-6, "s": 1e-6}, LIMITS, 10, SEED)


# ======================================================================
# Band data and the rows of a good die
# ======================================================================

def test_band_indices_find_every_step_and_refuse_a_missing_one():
    freq = np.linspace(4e9, 8e9, 81)
    assert screen.band_indices(freq) == list(range(0, 81, 10))
    with pytest.raises(screen.ScreenError):
        screen.band_indices(np.linspace(4e9, 8e9, 7))


def write_wrdata(path, freq, columns):
    rows = [" ".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for v in values) for f, values in zip(freq, columns)]
    path.write_text("\n".join(rows) + "\n")


def test_front_end_reads_s_parameters_from_one_volt_of_emf(tmp_path):
    freq = np.array([4e9, 6e9])
    volts = [[0.5 + 0.1j, 0.8, -0.8j], [0.5, 0.7, -0.7j]]
    write_wrdata(tmp_path / "band.dat", freq, volts)
    found, s11, s21, s31 = screen.front_end(tmp_path / "band.dat")
    assert np.allclose(found, freq)
    assert s11[0] == pytest.approx(0.2j)
    assert s21[1] == pytest.approx(1.4)
    assert s31[1] == pytest.approx(-1.4j)


def test_gates_refuses_a_garbled_or_short_file(tmp_path):
    (tmp_path / "gates.dat").write_text("6e9 1 0 6e9 1 zero 6e9 1 0\n")
    with pytest.raises(ValueError):
        screen.gates(tmp_path / "gates.dat")
    write_wrdata(tmp_path / "short.dat", [6e9], [[1, 1, 1]])
    with pytest.raises(screen.ScreenError):
        screen.gates(tmp_path / "short.dat", points=81)


ROWS = {"gain": {"min": 5.0}, "amplitude_imbalance": {"max": 1.0},
        "phase_imbalance": {"max": 5.0}, "input_return_loss_on": {"min": 10.0}}


def test_meets_rows_checks_each_bound():
    s21 = np.array([2.0, 2.0])
    s31 = -1j * s21
    s11 = np.array([0.1, 0.1])
    assert screen.meets_rows(s11, s21, s31, ROWS)
    assert not screen.meets_rows(s11, s21 * 0.5, s31 * 0.5, ROWS)
    assert not screen.meets_rows(s11, s21, s31 * 10 ** (-1.1 / 20), ROWS)
    assert not screen.meets_rows(s11, s21, s31 * np.exp(-1j * np.radians(5.5)), ROWS)
    assert not screen.meets_rows(np.array([0.1, 0.4]), s21, s31, ROWS)


def test_good_limits_reads_the_specification(tmp_path):
    rows = screen.good_limits()
    assert rows["gain"]["min"] == 5.0
    assert rows["phase_imbalance"]["max"] == 5.0
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nmin = 5.0\n')
    with pytest.raises(screen.ScreenError):
        screen.good_limits(tmp_path / "limits.toml")


# ======================================================================
# Correction table
# ======================================================================

def test_correction_at_one_step(tmp_path):
    from chuq import bandcheck
    path = tmp_path / "h.toml"
    table = {"tt": (np.linspace(0.0, 0.08, 9), np.linspace(1.0, -0.6, 9))}
    path.write_text(bandcheck.table_text({"tt": (np.zeros(9), np.zeros(9))}, table))
    assert screen.correction_at(6.0, path) == pytest.approx((0.04, 0.2))
    assert screen.correction_at(4.0, path) == pytest.approx((0.0, 1.0))
    with pytest.raises(screen.ScreenError):
        screen.correction_at(6.25, path)


@pytest.mark.parametrize("text", ["", "steps_ghz = [4.0, 4.5\n", "steps_ghz = [6.0]\n[correction]\namp_db = [0.1]\n"])
def test_garbled_or_short_correction_fails(tmp_path, text):
    path = tmp_path / "h.toml"
    path.write_text(text)
    with pytest.raises(screen.ScreenError):
        screen.correction_at(6.0, path)


def test_missing_correction_table_fails(tmp_path):
    with pytest.raises(screen.ScreenError):
        screen.correction_at(6.0, tmp_path / "none.toml")
