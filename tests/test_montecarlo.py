# ----------------------------------------------------------------------
# test_montecarlo.py  tests of the channel Monte Carlo
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from chuq import model, montecarlo, sizer, sparam

POINTS = len(montecarlo.FREQ_GRID)


def ideal_hybrid():
    s = np.zeros((POINTS, 3, 3), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 1 / math.sqrt(2)
    s[:, 2, 0] = s[:, 0, 2] = -1j / math.sqrt(2)
    return s


def ideal_core(gain_i=4.0, gain_q=4.0):
    s = np.zeros((POINTS, 4, 4), dtype=complex)
    s[:, 2, 0] = gain_i
    s[:, 3, 1] = gain_q
    return s


def shifted(core, db_i, db_q):
    s = core.copy()
    s[:, 2, 0] *= 10 ** (db_i / 20)
    s[:, 3, 1] *= 10 ** (db_q / 20)
    return s


def write_log(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ======================================================================
# Kit spreads
# ======================================================================

def test_termination_spread_known_answer():
    # rsh 0.369 %, w 0.078 %, l 0.192 % of the 43 ohm body
    assert montecarlo.termination_spread() == pytest.approx(0.004233 * 43 / 50, rel=1e-3)


def test_element_spreads():
    elements = sizer.production_elements(*model.SIZED)
    spreads = montecarlo.element_spreads(elements)
    assert spreads["CHp3a"] == pytest.approx(0.01 / 32.86, rel=1e-3)
    assert spreads["LHp3"] == montecarlo.INDUCTOR_SPREAD
    assert spreads["Rterm"] == montecarlo.termination_spread()
    assert not any(name.startswith(("Cp", "Cw", "Crun")) for name in spreads)
    assert len([name for name in spreads if name.startswith("C")]) == 11
    assert len([name for name in spreads if name.startswith("L")]) == 9


# ======================================================================
# Core pairs
# ======================================================================

def test_common_shift_keeps_balance():
    nominal = ideal_core()
    samples = [shifted(nominal, shift, shift) for shift in (-1.0, 0.0, 1.0, 0.5)]
    deviations = montecarlo.core_deviations(nominal, samples)
    rng = np.random.default_rng(1)
    for _ in range(20):
        drawn = montecarlo.drawn_core(nominal, deviations, rng.standard_normal(len(samples)))
        gain_i, gain_q = montecarlo.channel_gains(drawn)
        assert sparam.db(gain_i) - sparam.db(gain_q) == pytest.approx(np.zeros(POINTS), abs=1e-9)
        assert sparam.db(gain_i[0]) != pytest.approx(12.0412, abs=1e-6)


def test_opposite_shift_doubles_difference():
    nominal = ideal_core()
    samples = [shifted(nominal, shift, -shift) for shift in (-1.0, 0.0, 1.0, 0.5)]
    deviations = montecarlo.core_deviations(nominal, samples)
    drawn = montecarlo.drawn_core(nominal, deviations, np.array([1.0, 0.0, 0.0, 0.0]))
    gain_i, gain_q = montecarlo.channel_gains(drawn)
    difference = sparam.db(gain_i) - sparam.db(gain_q)
    shift_i = sparam.db(gain_i) - sparam.db(4.0)
    assert difference == pytest.approx(2 * shift_i, abs=1e-9)
    assert abs(shift_i[0]) > 0.1


def test_drawn_sigma_is_sample_sigma():
    nominal = ideal_core()
    shifts = np.array([-1.0, -0.2, 0.3, 0.9, 0.0])
    samples = [shifted(nominal, shift, 0.0) for shift in shifts]
    deviations = montecarlo.core_deviations(nominal, samples)
    rng = np.random.default_rng(2)
    drawn = [sparam.db(montecarlo.channel_gains(montecarlo.drawn_core(nominal, deviations,
                                                                     rng.standard_normal(len(shifts))))[0][0])
             for _ in range(4000)]
    assert np.std(drawn) == pytest.approx(np.std(shifts, ddof=1), rel=0.05)


def test_common_shift_figures():
    nominal = ideal_core()
    samples = [shifted(nominal, shift, shift) for shift in (-1.0, 1.0, 0.0)]
    found = montecarlo.common_shift(montecarlo.core_deviations(nominal, samples), 0)
    assert found["sigma_i_db"] == pytest.approx(1.0)
    assert found["sigma_difference_db"] == pytest.approx(0.0, abs=1e-9)
    assert found["correlation"] == pytest.approx(1.0)


def test_too_few_samples():
    with pytest.raises(ValueError):
        montecarlo.core_deviations(ideal_core(), [ideal_core()] * 2)


def test_core_not_four_port():
    with pytest.raises(ValueError):
        montecarlo.channel_gains(ideal_hybrid())


# ======================================================================
# Cascade and figures
# ======================================================================

def test_transfer_of_ideal_blocks():
    s21, s31 = montecarlo.channel_transfer(ideal_hybrid(), ideal_core())
    assert sparam.quadrature_angle_deg(s21, s31) == pytest.approx(np.full(POINTS, 90.0))
    assert np.abs(s21) == pytest.approx(np.full(POINTS, 4 / math.sqrt(2)))


def test_transfer_matches_scikit_rf():
    rng = np.random.default_rng(3)
    hybrid = 0.3 * (rng.standard_normal((POINTS, 3, 3)) + 1j * rng.standard_normal((POINTS, 3, 3)))
    core = 0.3 * (rng.standard_normal((POINTS, 4, 4)) + 1j * rng.standard_normal((POINTS, 4, 4)))
    freq = montecarlo.FREQ_GRID
    whole = model.cascade(sparam.network(freq, hybrid), sparam.network(freq, core)).s
    s21, s31 = montecarlo.channel_transfer(hybrid, core)
    assert s21 == pytest.approx(whole[:, 1, 0])
    assert s31 == pytest.approx(whole[:, 2, 0])


def test_swapped_channels_read_180():
    core = np.zeros((POINTS, 4, 4), dtype=complex)
    core[:, 2, 1] = core[:, 3, 0] = 4.0
    figures = montecarlo.pair_figures(*montecarlo.channel_transfer(ideal_hybrid(), core))
    assert figures["phase_imbalance_deg"] == pytest.approx(180.0)
    assert figures["irr_worst_db"] < -100


def test_pair_figures_worst_both_orders():
    ratio = np.zeros(POINTS)
    ratio[10], ratio[50] = 0.2, -0.5
    s31 = np.full(POINTS, -1j)
    first = montecarlo.pair_figures(10 ** (ratio / 20), s31)
    second = montecarlo.pair_figures(10 ** (ratio[::-1] / 20), s31)
    assert first["amp_imbalance_db"] == pytest.approx(0.5)
    assert second["amp_imbalance_db"] == pytest.approx(0.5)
    assert first["irr_worst_db"] == pytest.approx(second["irr_worst_db"])
    assert first["irr_worst_db"] == pytest.approx(30.82, abs=0.01)


def test_statistics():
    found = montecarlo.statistics([1.0, 2.0, 3.0], percentile=50)
    assert found == {"mean": 2.0, "sigma": 1.0, "percentile": 2.0}
    with pytest.raises(ValueError):
        montecarlo.statistics([1.0, math.nan])
    with pytest.raises(ValueError):
        montecarlo.statistics([1.0])


def test_draws_repeat_with_seed():
    nominal = ideal_core()
    deviations = montecarlo.core_deviations(nominal, [shifted(nominal, s, 0.5 * s) for s in (-0.5, 0.1, 0.4)])
    first = montecarlo.run_draws(nominal, deviations, 1.0, 1.0, draws=5, seed=7)
    second = montecarlo.run_draws(nominal, deviations, 1.0, 1.0, draws=5, seed=7)
    other = montecarlo.run_draws(nominal, deviations, 1.0, 1.0, draws=5, seed=8)
    assert np.array_equal(first["phase_imbalance_deg"], second["phase_imbalance_deg"])
    assert not np.array_equal(first["phase_imbalance_deg"], other["phase_imbalance_deg"])


# ======================================================================
# Missing and garbled input
# ======================================================================

def test_printed_figures(tmp_path):
    log = write_log(tmp_path / "post.log", "gain_db = 12.0\namp_imbalance_db = 0.25\nphase_imbalance_deg = 2.5\n")
    assert montecarlo.read_printed(log, ("amp_imbalance_db", "phase_imbalance_deg")) == \
        {"amp_imbalance_db": 0.25, "phase_imbalance_deg": 2.5}


def test_printed_missing_name(tmp_path):
    log = write_log(tmp_path / "post.log", "gain_db = 12.0\namp_imbalance_db = 0.25\n")
    with pytest.raises(ValueError):
        montecarlo.read_printed(log, ("amp_imbalance_db", "phase_imbalance_deg"))


def test_printed_garbled(tmp_path):
    log = write_log(tmp_path / "post.log", "amp_imbalance_db = 0.2x5\nphase_imbalance_deg = nan\n")
    with pytest.raises(ValueError):
        montecarlo.read_printed(log, ("amp_imbalance_db",))
    with pytest.raises(ValueError):
        montecarlo.read_printed(log, ("phase_imbalance_deg",))


def test_printed_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        montecarlo.read_printed(tmp_path / "post.log", ("amp_imbalance_db",))


def test_no_sample_folders(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "slow_cold_sample_1").mkdir()
    with pytest.raises(FileNotFoundError):
        montecarlo.sample_folders(tmp_path, "tt")


def test_sample_folders_by_seed(tmp_path):
    for seed in (10, 2, 1):
        (tmp_path / f"tt_sample_{seed}").mkdir()
    assert list(montecarlo.sample_folders(tmp_path, "tt")) == [1, 2, 10]


def test_seed_without_sparam_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        montecarlo.seed_comparison({1: ideal_core()}, {}, 1.0, 1.0)


def test_main_missing_folders(tmp_path):
    assert montecarlo.main(["tt", "--nominal", str(tmp_path / "tt"), "--samples", str(tmp_path),
                            "--sparam", str(tmp_path), "--draws", "10"]) != 0


def test_main_too_few_draws(tmp_path):
    assert montecarlo.main(["tt", "--nominal", str(tmp_path), "--samples", str(tmp_path),
                            "--sparam", str(tmp_path), "--draws", "1"]) != 0


def test_independent_draws_break_the_pair():
    nominal = ideal_core()
    samples = [shifted(nominal, shift, shift) for shift in (-1.0, 0.0, 1.0, 0.5)]
    deviations = montecarlo.core_deviations(nominal, samples)
    drawn = montecarlo.drawn_core(nominal, deviations, np.array([1.0, 0, 0, 0]), np.array([0, 0, 1.0, 0]))
    gain_i, gain_q = montecarlo.channel_gains(drawn)
    assert abs(sparam.db(gain_i[0]) - sparam.db(gain_q[0])) > 0.5
