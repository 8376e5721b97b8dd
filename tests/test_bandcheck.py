# ----------------------------------------------------------------------
# test_bandcheck.py  band screen against RFIN-driven transients
# ----------------------------------------------------------------------

import tomllib

import numpy as np
import pytest

from chuq import bandcheck, screen


def model_figures(offset=0.0):
    figures = {}
    for step in screen.BAND_STEPS_GHZ:
        figures[f"sp_phase_{step:.1f}_deg"] = step - 6.0
        figures[f"read_phase_{step:.1f}_deg"] = step - 6.0 + offset
        figures[f"read_amp_{step:.1f}_db"] = 0.1
    return figures


def transient(offset, amp=0.1):
    return {step: {"det_phase_deg": step - 6.0 + offset, "det_amp_db": amp} for step in screen.BAND_STEPS_GHZ}


def test_differences_of_known_size_and_sign():
    amp, phase = bandcheck.differences(model_figures(0.2), transient(-0.1, amp=0.15))
    assert np.allclose(phase, -0.3)
    assert np.allclose(amp, 0.05)


def test_correction_is_the_mean_and_the_residual_the_largest_departure():
    low = (np.zeros(9), np.full(9, 0.2))
    high = (np.full(9, 0.04), np.full(9, 1.0))
    for order in ((low, high), (high, low)):
        mean_amp, mean_phase, residual_amp, residual_phase = bandcheck.correction(dict(zip("ab", order)))
        assert np.allclose(mean_phase, 0.6)
        assert np.allclose(mean_amp, 0.02)
        assert residual_phase == pytest.approx(0.4)
        assert residual_amp == pytest.approx(0.02)


def test_correction_needs_a_corner():
    with pytest.raises(bandcheck.BandCheckError):
        bandcheck.correction({})


def test_step_gap_takes_the_shared_steps_and_fails_without_them():
    coarse = transient(0.0)
    fine = {6.0: {"det_phase_deg": 0.05, "det_amp_db": 0.13}, 8.0: {"det_phase_deg": 2.2, "det_amp_db": 0.1}}
    assert bandcheck.step_gap(coarse, fine) == pytest.approx(0.2)
    assert bandcheck.step_gap(coarse, fine, "det_amp_db") == pytest.approx(0.03)
    with pytest.raises(bandcheck.BandCheckError):
        bandcheck.step_gap(coarse, {})


def test_det_step_gap_in_either_direction():
    assert bandcheck.det_step_gap(model_figures(0.1), model_figures(-0.05)) == pytest.approx(0.15)
    assert bandcheck.det_step_gap(model_figures(-0.05), model_figures(0.1)) == pytest.approx(0.15)


def test_missing_band_step_fails(tmp_path):
    runs = tmp_path / "coarse" / "spec" / "band_check"
    for step in screen.BAND_STEPS_GHZ[:-1]:
        (runs / f"slow_cold_freq_{step * 1e9:.1f}").mkdir(parents=True)
    with pytest.raises(bandcheck.BandCheckError):
        bandcheck.transient_runs(tmp_path)
    (tmp_path / "coarse_8e9" / "spec" / "band_check" / "slow_cold_freq_8000000000.0").mkdir(parents=True)
    assert sorted(bandcheck.transient_runs(tmp_path)) == list(screen.BAND_STEPS_GHZ)
    with pytest.raises(bandcheck.BandCheckError):
        bandcheck.transient_runs(tmp_path, "fine")


def test_a_step_run_twice_fails(tmp_path):
    for step in screen.BAND_STEPS_GHZ:
        (tmp_path / "coarse" / "spec" / "band_check" / f"tt_freq_{step * 1e9:.1f}").mkdir(parents=True)
    (tmp_path / "coarse_6e9" / "spec" / "band_check" / "tt_freq_6000000000.0").mkdir(parents=True)
    with pytest.raises(bandcheck.BandCheckError):
        bandcheck.transient_runs(tmp_path)


def test_written_table_reads_back_per_corner(tmp_path):
    low = (np.zeros(9), np.linspace(0.0, 0.8, 9))
    high = (np.full(9, 0.04), np.linspace(1.0, 0.2, 9))
    path = tmp_path / "harmonics.toml"
    errors = {"slow_cold": (np.full(9, 0.02), np.full(9, 0.5)), "fast_cold": (np.zeros(9), np.full(9, 0.1))}
    path.write_text(bandcheck.table_text({"slow_cold": low, "fast_cold": high}, errors, (0.004, 0.09)))
    shift_amp, shift_phase, fix_amp, fix_phase = screen.harmonics("fast_cold", path)
    assert np.allclose(shift_phase, high[1])
    assert np.allclose(shift_amp, 0.04)
    assert np.allclose(fix_phase, 0.3)
    assert np.allclose(fix_amp, 0.01)
    assert np.allclose(screen.harmonics("slow_cold", path)[1], low[1])
    table = tomllib.loads(path.read_text())
    assert (table["step_gap_amp_db"], table["step_gap_phase_deg"]) == (0.004, 0.09)
    assert table["residual_phase_deg"] == pytest.approx(0.2)
    with pytest.raises(screen.ScreenError):
        screen.harmonics("nokit_corner", path)


def test_single_run_refuses_two(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "slow_cold").mkdir()
    with pytest.raises(bandcheck.BandCheckError):
        bandcheck.single_run(tmp_path)


def test_fine_runs_may_be_a_subset_but_not_none(tmp_path):
    (tmp_path / "fine_6e9" / "spec" / "band_check" / "fast_cold_freq_6000000000.0_tmax_2.5e-12").mkdir(parents=True)
    assert list(bandcheck.transient_runs(tmp_path, "fine", every=False)) == [6.0]
    with pytest.raises(bandcheck.BandCheckError):
        bandcheck.transient_runs(tmp_path, "fine")
    with pytest.raises(bandcheck.BandCheckError):
        bandcheck.transient_runs(tmp_path / "fine_6e9", "fine", every=False)


def test_table_needs_the_same_corners_twice():
    with pytest.raises(bandcheck.BandCheckError):
        bandcheck.table_text({"tt": (np.zeros(9), np.zeros(9))}, {"slow_cold": (np.zeros(9), np.zeros(9))})


def test_readout_errors_of_known_sign():
    transient = {step: {"det_phase_deg": -2.4, "sp_phase_deg": -2.6, "det_amp_db": 0.1, "sp_amp_db": 0.15}
                 for step in screen.BAND_STEPS_GHZ}
    amp, phase = bandcheck.errors(transient)
    assert np.allclose(phase, 0.2)
    assert np.allclose(amp, -0.05)
