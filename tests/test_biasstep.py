# ----------------------------------------------------------------------
# test_biasstep.py  stage currents and helper-loop steps
# ----------------------------------------------------------------------
import numpy as np
import pytest

from chuq import biasstep

TIME = np.linspace(0.0, biasstep.END, 5001)


def step(levels, spikes=()):
    """Piecewise-constant signal from (start, value) levels, with spikes at (time, value)."""
    value = np.zeros_like(TIME)
    for start, level in levels:
        value[TIME >= start] = level
    for moment, level in spikes:
        value[np.argmin(abs(TIME - moment))] = level
    return value


def signals(stage1=3.0e-3, stage2=4.0e-3, spikes=None):
    spikes = spikes or {}
    igc, iref, low = biasstep.IGC_STEP, biasstep.IREF_STEP, biasstep.MIN_GAIN
    one = [(0, stage1), (igc, stage1 * 1.1), (low, stage1 / 10)]
    two = [(0, stage2), (iref, stage2 * 1.1), (low, stage2)]
    bias1 = [(0, 0.85), (igc, 0.8525), (low, 0.79)]
    bias2 = [(0, 0.86), (iref, 0.8625), (low, 0.86)]
    levels = {"stage1_i": one, "stage2_i": two, "stage1_q": one, "stage2_q": two, "bias1": bias1, "bias2": bias2}
    return {name: step(levels[name], spikes.get(name, ())) for name in biasstep.COLUMNS}


def write_run(folder, columns, off=(1e-9, 2e-9, 1e-9, 2e-9)):
    table = np.column_stack([np.column_stack([TIME, columns[name]]) for name in biasstep.COLUMNS])
    np.savetxt(folder / "bias.dat", table, fmt="%.12e")
    names = ("off_stage1_i", "off_stage2_i", "off_stage1_q", "off_stage2_q")
    (folder / "run.log").write_text("".join(f"{name} = {value:.10e}\n" for name, value in zip(names, off)))


# ======================================================================
# Known answers
# ======================================================================

def test_mirror_targets_met(tmp_path):
    write_run(tmp_path, signals())
    figures = biasstep.figures(tmp_path)
    assert figures["stage1_i_igc100_ma"] == pytest.approx(3.0, rel=1e-9)
    assert figures["stage1_q_igc10_ma"] == pytest.approx(0.3, rel=1e-9)
    assert figures["stage_error_igc100_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["stage_error_igc10_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["stage_drift_igc100_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["stage_off_ua"] == pytest.approx(0.002, rel=1e-6)


def test_stage_error_of_known_size(tmp_path):
    write_run(tmp_path, signals(stage1=3.3e-3, stage2=3.6e-3))
    figures = biasstep.figures(tmp_path)
    assert figures["stage1_i_igc100_ma"] == pytest.approx(3.3, rel=1e-9)
    assert figures["stage_error_igc100_pct"] == pytest.approx(10.0, rel=1e-6)
    assert figures["stage_error_igc10_pct"] == pytest.approx(10.0, rel=1e-6)


def test_overshoot_of_known_size(tmp_path):
    spike = biasstep.IGC_STEP + 50e-9
    write_run(tmp_path, signals(spikes={"stage1_q": [(spike, 3.36e-3)]}))
    figures = biasstep.figures(tmp_path)
    assert figures["overshoot_igc_stage1_q_pct"] == pytest.approx(20.0, rel=1e-6)
    assert figures["overshoot_igc_pct"] == pytest.approx(20.0, rel=1e-6)
    assert figures["overshoot_iref_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("loop, name, at, value", [
    ("igc", "bias1", biasstep.IGC_STEP + 20e-9, 0.8535),
    ("iref", "bias2", biasstep.IREF_STEP + 20e-9, 0.8635),
])
def test_worse_loop_in_either_order(tmp_path, loop, name, at, value):
    spikes = {"bias1": [(biasstep.IGC_STEP + 20e-9, 0.85275)], "bias2": [(biasstep.IREF_STEP + 20e-9, 0.86275)]}
    spikes[name] = [(at, value)]
    write_run(tmp_path, signals(spikes=spikes))
    figures = biasstep.figures(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(40.0, rel=1e-6)
    assert figures[f"overshoot_{loop}_pct"] == pytest.approx(40.0, rel=1e-6)


def test_falling_step_overshoot():
    time = np.linspace(0, 2e-6, 2001)
    value = np.where(time < 1e-6, 1.0, 0.5)
    value[np.argmin(abs(time - 1.1e-6))] = 0.4
    assert biasstep.step_response(time, value, 1e-6, 2e-6)[0] == pytest.approx(20.0, rel=1e-6)


def test_ringing_of_a_damped_response():
    # a second-order step response that peaks 20 % over and then dips 4 % under
    time = np.linspace(0, 2e-6, 20001)
    omega = 2 * np.pi * 20e6
    decay = omega * np.log(5) / np.pi
    after = np.clip(time - 1e-6, 0, None)
    envelope = np.exp(-decay * after)
    response = 1 - envelope * (np.cos(omega * after) + decay / omega * np.sin(omega * after))
    value = np.where(time < 1e-6, 0.0, response)
    overshoot, ringing = biasstep.step_response(time, value, 1e-6, 2e-6)
    assert overshoot == pytest.approx(20.0, abs=0.05)
    assert ringing == pytest.approx(4.0, abs=0.05)


def test_monotone_decay_after_a_peak_does_not_ring():
    time = np.linspace(0, 2e-6, 20001)
    after = np.clip(time - 1e-6, 0, None)
    value = np.where(time < 1e-6, 0.0, 1 + 0.15 * np.exp(-after / 10e-9))
    overshoot, ringing = biasstep.step_response(time, value, 1e-6, 2e-6)
    assert overshoot == pytest.approx(15.0, abs=0.05)
    assert ringing == pytest.approx(0.0, abs=1e-9)


def test_off_current_takes_the_magnitude(tmp_path):
    write_run(tmp_path, signals(), off=(1e-9, -0.5e-6, 2e-9, 3e-9))
    assert biasstep.figures(tmp_path)["stage_off_ua"] == pytest.approx(0.5, rel=1e-6)


# ======================================================================
# Refused input
# ======================================================================

def test_missing_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        biasstep.figures(tmp_path)
    write_run(tmp_path, signals())
    (tmp_path / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        biasstep.figures(tmp_path)


def test_failed_off_measure_fails(tmp_path):
    write_run(tmp_path, signals())
    (tmp_path / "run.log").write_text("off_stage1_i = 1e-9\n")
    with pytest.raises(ValueError):
        biasstep.figures(tmp_path)


def test_short_run_fails(tmp_path):
    write_run(tmp_path, signals())
    table = np.loadtxt(tmp_path / "bias.dat")
    np.savetxt(tmp_path / "bias.dat", table[: len(table) // 2], fmt="%.12e")
    with pytest.raises(ValueError):
        biasstep.figures(tmp_path)


def test_missing_step_fails():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(ValueError):
        biasstep.step_response(time, np.ones_like(time), 1e-6, 2e-6)


def test_main_fails_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert biasstep.main() != 0
