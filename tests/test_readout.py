# ----------------------------------------------------------------------
# test_readout.py  detector readout against known imbalances
# ----------------------------------------------------------------------

import math

import pytest

from chuq import readout

OFFSETS = {"i": 0.16, "q": 0.15, "s": 0.17}


def readings_for(amp_db, phase_deg, gain=1e-3, offsets=OFFSETS):
    """RF-on readings of ideal square-law detectors, Q lagging I by 90 + phase."""
    p_i = gain
    p_q = gain / 10 ** (amp_db / 10)
    angle = math.radians(90 + phase_deg)
    p_s = p_i + p_q + 2 * math.sqrt(p_i * p_q) * math.cos(angle)
    return {code: offsets[code] + power for code, power in zip("iqs", (p_i, p_q, p_s))}


# ======================================================================
# Known answers
# ======================================================================

def test_plus_93_degrees():
    amp_db, phase_deg = readout.imbalance(OFFSETS, readings_for(0.5, 3.0))
    assert amp_db == pytest.approx(0.5, abs=1e-9)
    assert phase_deg == pytest.approx(3.0, abs=1e-9)


def test_minus_93_degrees_reads_as_magnitude():
    # an I to Q angle of -93 degrees has the magnitude 93
    amp_db, phase_deg = readout.imbalance(OFFSETS, readings_for(-0.5, -183.0))
    assert amp_db == pytest.approx(-0.5, abs=1e-9)
    assert phase_deg == pytest.approx(3.0, abs=1e-9)


def test_87_degrees_is_negative():
    _, phase_deg = readout.imbalance(OFFSETS, readings_for(0.0, -3.0))
    assert phase_deg == pytest.approx(-3.0, abs=1e-9)


def test_fold_phase():
    assert readout.fold_phase(3.0) == pytest.approx(3.0)
    assert readout.fold_phase(-183.0) == pytest.approx(3.0)
    assert readout.fold_phase(-3.0) == pytest.approx(-3.0)
    assert readout.fold_phase(177.0) == pytest.approx(3.0)
    assert readout.fold_phase(-177.0) == pytest.approx(-3.0)


def test_errors_against_folded_sparam():
    readings = readings_for(0.5, 3.0)
    amp_error, phase_error = readout.errors(OFFSETS, readings, 0.4, -183.0)
    assert amp_error == pytest.approx(0.1, abs=1e-9)
    assert phase_error == pytest.approx(0.0, abs=1e-9)


# ======================================================================
# Factor of 2 and sign
# ======================================================================

def test_sum_reading_twice_too_high_is_caught():
    readings = readings_for(0.0, 0.0)
    readings["s"] = OFFSETS["s"] + 2 * (readings["s"] - OFFSETS["s"])
    _, phase_deg = readout.imbalance(OFFSETS, readings)
    assert phase_deg == pytest.approx(-90.0, abs=1e-9)


def test_sum_detector_ten_percent_high():
    readings = readings_for(0.0, 0.0)
    readings["s"] = OFFSETS["s"] + 1.1 * (readings["s"] - OFFSETS["s"])
    _, phase_deg = readout.imbalance(OFFSETS, readings)
    assert phase_deg == pytest.approx(-5.739, abs=1e-3)


def test_i_reading_twice_is_3_db():
    readings = readings_for(0.0, 0.0)
    readings["i"] = OFFSETS["i"] + 2 * (readings["i"] - OFFSETS["i"])
    amp_db, _ = readout.imbalance(OFFSETS, readings)
    assert amp_db == pytest.approx(3.0103, abs=1e-4)


def test_swapped_i_and_q_flip_amplitude_sign():
    readings = readings_for(0.5, 3.0)
    swapped = {"i": readings["q"] - OFFSETS["q"] + OFFSETS["i"],
               "q": readings["i"] - OFFSETS["i"] + OFFSETS["q"],
               "s": readings["s"]}
    amp_db, phase_deg = readout.imbalance(OFFSETS, swapped)
    assert amp_db == pytest.approx(-0.5, abs=1e-9)
    assert phase_deg == pytest.approx(3.0, abs=1e-9)


def test_error_takes_magnitude_both_orders():
    readings = readings_for(0.5, 3.0)
    assert readout.errors(OFFSETS, readings, 0.7, 1.0) == pytest.approx((0.2, 2.0))
    assert readout.errors(OFFSETS, readings, 0.3, 5.0) == pytest.approx((0.2, 2.0))


# ======================================================================
# Readings that cannot give a readout
# ======================================================================

def test_negated_readings_raise():
    readings = readings_for(0.5, 3.0)
    negated = {code: OFFSETS[code] - (readings[code] - OFFSETS[code]) for code in "iqs"}
    with pytest.raises(readout.ReadoutError, match="not positive"):
        readout.imbalance(OFFSETS, negated)


def test_zero_reading_raises():
    readings = readings_for(0.5, 3.0)
    readings["q"] = OFFSETS["q"]
    with pytest.raises(readout.ReadoutError, match="not positive"):
        readout.imbalance(OFFSETS, readings)


def test_acos_out_of_range_raises():
    readings = readings_for(0.0, 0.0)
    readings["s"] = OFFSETS["s"] + 5 * (readings["s"] - OFFSETS["s"])
    with pytest.raises(readout.ReadoutError, match="outside"):
        readout.imbalance(OFFSETS, readings)


def test_missing_reading_raises():
    readings = readings_for(0.5, 3.0)
    del readings["s"]
    with pytest.raises(readout.ReadoutError, match="no reading"):
        readout.imbalance(OFFSETS, readings)


@pytest.mark.parametrize("bad", ["0.16x", "", None, "nan", float("inf")])
def test_garbled_reading_raises(bad):
    readings = readings_for(0.5, 3.0)
    readings["i"] = bad
    with pytest.raises(readout.ReadoutError):
        readout.imbalance(OFFSETS, readings)


def test_command_line(capsys):
    readings = readings_for(0.5, 3.0)
    args = ["--off", *(str(OFFSETS[c]) for c in "iqs"),
            "--on", *(repr(readings[c]) for c in "iqs"), "--sparam", "0.5", "3.0"]
    assert readout.main(args) == 0
    out = capsys.readouterr().out
    assert "phase_imbalance_deg = 3" in out
    assert "phase_error_deg = " in out


def test_command_line_fails_on_negated():
    args = ["--off", "0.2", "0.2", "0.2", "--on", "0.1", "0.1", "0.1"]
    assert readout.main(args) == 1


def test_command_line_fails_on_garbled():
    with pytest.raises(SystemExit):
        readout.main(["--off", "0.2", "0.2", "--on", "0.1", "0.1", "0.1"])


# ======================================================================
# Meter sensitivity
# ======================================================================

def test_meter_sensitivity_at_quadrature():
    # At 90 degrees with P_I = P_Q = 1 mV, d(phi)/dP_S = -1 / (2 mV), and
    # 1 uV on P_I is 4.343 dB / 1000 uV of amplitude.
    amp_slope, phase_slope = readout.meter_sensitivity(OFFSETS, readings_for(0.0, 0.0))
    assert phase_slope == pytest.approx(math.degrees(1e-6 / 2e-3), rel=1e-3)
    assert amp_slope == pytest.approx(10 * math.log10(1.001), rel=1e-3)


def test_meter_sensitivity_falls_with_signal():
    small = readout.meter_sensitivity(OFFSETS, readings_for(0.0, 0.0, gain=1e-3))
    large = readout.meter_sensitivity(OFFSETS, readings_for(0.0, 0.0, gain=2e-3))
    assert small[1] == pytest.approx(2 * large[1], rel=1e-2)


def test_meter_sensitivity_takes_the_larger_channel_both_orders():
    offsets = {"i": 0.15, "q": 0.15, "s": 0.15}
    readings = readings_for(1.0, 0.0, offsets=offsets)
    weak_q = readout.meter_sensitivity(offsets, readings)
    swapped = {"i": readings["q"], "q": readings["i"], "s": readings["s"]}
    weak_i = readout.meter_sensitivity(offsets, swapped)
    assert weak_q[0] == pytest.approx(weak_i[0], rel=1e-3)
    assert weak_q[0] > readout.meter_sensitivity(OFFSETS, readings_for(0.0, 0.0))[0]


def test_meter_sensitivity_fails_on_negated():
    with pytest.raises(readout.ReadoutError):
        readout.meter_sensitivity(OFFSETS, {c: OFFSETS[c] - 1e-3 for c in "iqs"})
