# ----------------------------------------------------------------------
# test_linearity.py  core fit, front-end model, spectra and band IRR
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from chuq import irr, linearity

CASES = Path(__file__).parent / "cases"
FREQ = 6e9
SPACING = 50e6
STEP = 1 / FREQ / 24
A1, A3 = 4.0, 20.0


def cubic(x):
    return A1 * x - A3 * x ** 3


def staircase(levels, hold=100e-9, edge=1e-9):
    knots, values, t = [0.0], [levels[0]], 0.0
    for this, after in zip(levels, levels[1:] + [None]):
        t += hold
        knots.append(t)
        values.append(this)
        if after is not None:
            t += edge
            knots.append(t)
            values.append(after)
    time = np.arange(0, t, STEP)
    return time, np.interp(time, knots, values)


# ======================================================================
# Bins
# ======================================================================

def test_bin_amplitude_known_answer():
    time = np.arange(0, 80e-9, STEP)
    value = 0.3 * np.cos(2 * np.pi * FREQ * time + 0.5) + 0.01 * np.cos(2 * np.pi * 3 * FREQ * time)
    amp = linearity.bin_amplitude(time, value, FREQ, 20e-9, 40e-9)
    assert abs(amp) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(amp) == pytest.approx(0.5, abs=1e-9)
    third = linearity.bin_amplitude(time, value, 3 * FREQ, 20e-9, 40e-9)
    assert abs(third) == pytest.approx(0.01, rel=1e-6)


def test_regrid_removes_print_rounding_only():
    time = np.arange(0, 200e-9, STEP)
    printed = np.array([float(f"{t:.8e}") for t in time])
    assert np.max(np.abs(linearity.regrid(printed) - time)) < 1e-4 * STEP
    with pytest.raises(ValueError):
        linearity.regrid(np.r_[time[:100], time[100:] + 0.01 * STEP])


def test_bin_amplitude_refuses_bad_windows():
    time = np.arange(0, 80e-9, STEP)
    value = np.cos(2 * np.pi * FREQ * time)
    with pytest.raises(ValueError):
        linearity.bin_amplitude(time, value, FREQ, 0, 40.1e-9)
    with pytest.raises(ValueError):
        linearity.bin_amplitude(time, value, FREQ, 60e-9, 40e-9)
    with pytest.raises(ValueError):
        linearity.bin_amplitude(time, np.where(time > 30e-9, np.nan, value), FREQ, 20e-9, 40e-9)


# ======================================================================
# Single tone and two tones through a known cubic
# ======================================================================

def test_tone_levels_and_compression_of_a_cubic():
    powers = list(range(-30, 1, 1))
    peaks = [math.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10)) for p in powers]
    time, env = staircase(peaks)
    value = cubic(env / 2 * np.cos(2 * np.pi * FREQ * time))
    rows = linearity.tone_levels(time, env, value, FREQ)
    assert rows[0]["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.01)
    amplitude = math.sqrt((1 - 10 ** -0.05) * 4 * A1 / (3 * A3))
    expected = 10 * math.log10(amplitude ** 2 / 100 / 1e-3)
    assert linearity.compression_point(rows) == pytest.approx(expected, abs=0.1)
    x = peaks[10] / 2
    h3 = (A3 * x ** 3 / 4) / (A1 * x - 0.75 * A3 * x ** 3)
    assert rows[10]["h3_dbc"] == pytest.approx(20 * math.log10(h3), abs=0.01)
    assert rows[10]["h2_dbc"] < -200


def test_two_tone_iip3_of_a_cubic():
    peaks = [math.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10)) for p in (-30, -25)]
    time, env = staircase(peaks)
    drive = env / 2 * (np.cos(2 * np.pi * (FREQ - SPACING) * time) + np.cos(2 * np.pi * (FREQ + SPACING) * time))
    rows = linearity.two_tone_levels(time, env, cubic(drive), FREQ, SPACING)
    expected = 10 * math.log10(4 * A1 / (3 * A3) / 100 / 1e-3)
    assert rows[0]["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert rows[1]["im3_dbm"] - rows[0]["im3_dbm"] == pytest.approx(15.0, abs=0.05)


def test_compression_never_reached_fails():
    rows = [{"pin_dbm": p, "gain_db": 10.0 - 0.01 * k} for k, p in enumerate((-30, -20, -10))]
    with pytest.raises(ValueError):
        linearity.compression_point(rows)


def test_compression_interpolates_between_levels():
    rows = [{"pin_dbm": -20.0, "gain_db": 10.0}, {"pin_dbm": -10.0, "gain_db": 9.5},
            {"pin_dbm": -5.0, "gain_db": 8.5}]
    assert linearity.compression_point(rows) == pytest.approx(-7.5)
    assert linearity.compression_point(rows, reference=10.25) == pytest.approx(-8.75)
    with pytest.raises(ValueError):
        linearity.compression_point(rows, reference=11.0)


# ======================================================================
# Front-end model
# ======================================================================

@pytest.mark.parametrize("through", [(0.5, 0.6), (0.6, 0.5)])
def test_front_end_takes_the_smaller_loss(through):
    rows = [{"pin_dbm": -20.0, "gain_db": 10.0}, {"pin_dbm": -10.0, "gain_db": 8.0}]
    pairs = [{"pin_dbm": -20.0, "iip3_dbm": 0.0}]
    figures = linearity.front_end(rows, pairs, *through)
    loss = -20 * math.log10(0.6)
    assert figures["hybrid_loss_db"] == pytest.approx(loss)
    assert figures["ip1db_dbm"] == pytest.approx(-15.0 + loss)
    assert figures["iip3_dbm"] == pytest.approx(loss)


def test_model_gain_moves_the_core_curve_by_the_loss():
    rows = [{"pin_dbm": -20.0, "gain_db": 10.0}, {"pin_dbm": -10.0, "gain_db": 8.0}]
    assert linearity.model_gain(rows, 0.5, -20.0 + 20 * math.log10(2) + 5) == pytest.approx(
        9.0 - 20 * math.log10(2), abs=1e-9)
    with pytest.raises(ValueError):
        linearity.model_gain(rows, 0.5, 0.0)


def test_hybrid_paths_lose_between_split_and_budget():
    through_i, through_q = linearity.hybrid_paths(np.array([6e9]))
    for through in (through_i[0], through_q[0]):
        assert 3.0 < -20 * math.log10(through) < 5.7
    with pytest.raises(ValueError):
        linearity.hybrid_paths(6e9, "unknown")


def test_read_rows_cases():
    rows = linearity.read_rows(CASES / "lin_rows.csv")
    assert rows[1]["gain_db"] == pytest.approx(16.8)
    with pytest.raises(ValueError):
        linearity.read_rows(CASES / "lin_rows_garbled.csv")
    with pytest.raises(FileNotFoundError):
        linearity.read_rows(CASES / "lin_rows_missing.csv")


def test_post_figures_case(tmp_path):
    (tmp_path / "post.log").write_text("freq_ghz = 6\nh2_dbc_i = -40.5\n")
    assert linearity.post_figures(tmp_path) == {"freq_ghz": 6.0, "h2_dbc_i": -40.5}
    (tmp_path / "post.log").write_text("nothing here\n")
    with pytest.raises(ValueError):
        linearity.post_figures(tmp_path)


# ======================================================================
# Spectrum
# ======================================================================

@pytest.mark.parametrize("spurs, expected", [((7.3e9, 9.1e9), 7.3), ((9.1e9, 7.3e9), 9.1)])
def test_larger_spur_wins_either_way(spurs, expected):
    time = np.arange(0, 150e-9, STEP)
    value = (0.2 * np.cos(2 * np.pi * FREQ * time) + 0.0002 * np.cos(2 * np.pi * spurs[0] * time)
             + 0.00002 * np.cos(2 * np.pi * spurs[1] * time))
    freqs, bins = linearity.spectrum(time, value, FREQ, 0.0, 150e-9, 4 * FREQ)
    assert linearity.spur_figures(freqs, bins, FREQ)["spur_ghz"] == pytest.approx(expected, abs=0.01)


def test_spur_and_harmonics_found():
    time = np.arange(0, 150e-9, STEP)
    value = (0.2 * np.cos(2 * np.pi * FREQ * time) + 0.002 * np.cos(2 * np.pi * 2 * FREQ * time)
             + 0.0002 * np.cos(2 * np.pi * 7.3e9 * time))
    freqs, bins = linearity.spectrum(time, value, FREQ, 0.0, 150e-9, 4 * FREQ)
    figures = linearity.spur_figures(freqs, bins, FREQ)
    assert figures["h2_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures["h3_dbc"] < -200
    assert figures["spur_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["spur_ghz"] == pytest.approx(7.3, abs=0.01)
    assert figures["skirt_dbc"] < -200


# ======================================================================
# Band image rejection
# ======================================================================

def three_port(s21, s31):
    s = np.zeros((len(s21), 3, 3), complex)
    s[:, 1, 0], s[:, 2, 0] = s21, s31
    return s


def test_band_rejection_known_and_swapped():
    s21 = np.array([1.0, 1.0])
    s31 = np.array([np.exp(-1j * np.radians(90.1)), 10 ** (-1 / 20) * np.exp(-1j * np.radians(95))])
    amp, phase, rejection = linearity.band_rejection(three_port(s21, s31))
    assert amp[1] == pytest.approx(1.0)
    assert phase[1] == pytest.approx(5.0)
    assert rejection[1] == pytest.approx(irr.irr_from_imbalance(1.0, 5.0))
    assert rejection[1] == pytest.approx(22.8, abs=0.2)
    assert rejection[0] == pytest.approx(irr.irr_from_imbalance(0.0, 0.1))
    assert rejection[0] > 60
    _amp, _phase, swapped = linearity.band_rejection(three_port(s31, s21))
    assert swapped[1] < -20


def write_ports(folder, s31_phases):
    """Port files of a front end with S21 = 1 and S31 at these lags (deg)."""
    freqs = np.array([4e9, 6e9, 8e9])
    s31 = np.exp(-1j * np.radians(np.asarray(s31_phases)))
    columns = {1: (np.zeros(3), 0.5 * np.ones(3), 0.5 * s31), 2: (np.zeros(3), np.ones(3), np.zeros(3)),
               3: (np.zeros(3), np.zeros(3), np.ones(3))}
    for port, volts in columns.items():
        lines = []
        for k, f in enumerate(freqs):
            lines.append(" ".join(f"{f:.6e} {v[k].real:.9e} {v[k].imag:.9e}" for v in map(np.asarray, volts)))
        (folder / f"port{port}.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("phases, worst_ghz", [((90.2, 93, 91), 6.0), ((91, 90.2, 93), 8.0)])
def test_irr_figures_pick_the_worst_point(tmp_path, phases, worst_ghz):
    write_ports(tmp_path, phases)
    figures = linearity.irr_figures(tmp_path)
    assert figures["irr_min_ghz"] == pytest.approx(worst_ghz)
    assert figures["irr_min_db"] == pytest.approx(irr.irr_from_imbalance(0.0, 3.0))
    (tmp_path / "port2.dat").unlink()
    with pytest.raises(FileNotFoundError):
        linearity.irr_figures(tmp_path)


def test_band_rejection_refuses_dead_output():
    with pytest.raises(ValueError):
        linearity.band_rejection(three_port(np.array([1.0]), np.array([0.0])))
