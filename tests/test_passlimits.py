# ----------------------------------------------------------------------
# test_passlimits.py  pass limits from the readout error parts
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from chuq import passlimits, screen

SPEC = {"amplitude_db": 1.0, "phase_deg": 5.0}


def figures(phase_error=0.0, amp_error=0.0, sp_phase=2.0):
    result = {}
    for step in screen.BAND_STEPS_GHZ:
        key = f"{step:.1f}"
        result[f"sp_phase_{key}_deg"] = sp_phase
        result[f"read_phase_{key}_deg"] = sp_phase + phase_error
        result[f"sp_amp_{key}_db"] = 0.2
        result[f"read_amp_{key}_db"] = 0.2 + amp_error
    return result


def test_mismatch_rms_is_taken_about_the_nominal_die():
    # the nominal die reads 0.3 degrees high; samples 0.3 +- 0.4
    nominal = figures(0.3, 0.02)
    samples = [figures(0.7, 0.07), figures(-0.1, -0.03)]
    amp, phase = passlimits.mismatch_rms(nominal, samples)
    assert phase == pytest.approx(0.4)
    assert amp == pytest.approx(0.05)


def test_limit_of_known_size():
    parts = {"slow_cold": ((0.05, 0.4), (0.06, 0.5))}
    result = passlimits.limits(parts, (0.1, 0.5), SPEC)
    assert result["phase_deg"]["limit"] == pytest.approx(5.0 - 0.5 - math.hypot(0.784, 0.5))
    assert result["amplitude_db"]["limit"] == pytest.approx(1.0 - 0.1 - math.hypot(0.098, 0.06))


@pytest.mark.parametrize("order", [0, 1])
def test_each_part_is_the_worst_corner_in_either_order(order):
    corners = [("a", ((0.05, 0.4), (0.02, 0.6))), ("b", ((0.02, 0.5), (0.07, 0.3)))]
    if order:
        corners.reverse()
    result = passlimits.limits(dict(corners), (0.0, 0.0), SPEC)
    assert result["phase_deg"]["mismatch"] == pytest.approx(1.96 * 0.5)
    assert result["phase_deg"]["noise"] == pytest.approx(0.6)
    assert result["amplitude_db"]["mismatch"] == pytest.approx(1.96 * 0.05)
    assert result["amplitude_db"]["noise"] == pytest.approx(0.07)


def test_no_samples_or_corners_fail():
    with pytest.raises(passlimits.PassLimitError):
        passlimits.mismatch_rms(figures(), [])
    with pytest.raises(passlimits.PassLimitError):
        passlimits.limits({}, (0.0, 0.0), SPEC)


def test_missing_step_fails():
    broken = figures()
    del broken["sp_amp_6.0_db"]
    with pytest.raises(passlimits.PassLimitError):
        passlimits.step_errors(broken)


def test_negative_residual_fails():
    with pytest.raises(passlimits.PassLimitError):
        passlimits.limits({"tt": ((0.1, 0.1), (0.1, 0.1))}, (0.0, -0.2), SPEC)


def test_spec_limits_read_from_the_specification():
    spec = passlimits.spec_limits()
    assert spec == {"amplitude_db": 1.0, "phase_deg": 5.0}


def test_empty_det_folder_fails(tmp_path):
    with pytest.raises(passlimits.PassLimitError):
        passlimits.corner_parts(tmp_path)
