# ----------------------------------------------------------------------
# test_gcreadout.py  gain-control range from detector readings
# ----------------------------------------------------------------------

import math

import pytest

from chuq import gcreadout


def readings(range_i_db, range_q_db, high=1e-3, offset=0.16, step_db=0.0):
    """Square-law readings for given ranges, low gain read step_db higher in RF."""
    values = {}
    for channel, range_db in (("i", range_i_db), ("q", range_q_db)):
        low = high / 10 ** ((range_db - step_db) / 10)
        values[f"off100_{channel}"] = offset
        values[f"on100_{channel}"] = offset + high
        values[f"off10_{channel}"] = offset + 1e-5
        values[f"on10_{channel}"] = offset + 1e-5 + low
    return values


def test_rf_step_is_added_back():
    ranges = gcreadout.detector_range_db(readings(20.0, 18.0, step_db=10.0), step_db=10.0)
    assert ranges["i"] == pytest.approx(20.0, abs=1e-9)
    assert ranges["q"] == pytest.approx(18.0, abs=1e-9)


def test_known_ranges():
    ranges = gcreadout.detector_range_db(readings(20.0, 18.0))
    assert ranges["i"] == pytest.approx(20.0, abs=1e-9)
    assert ranges["q"] == pytest.approx(18.0, abs=1e-9)


def test_twice_the_low_reading_is_3_db_less():
    values = readings(20.0, 20.0)
    values["on10_q"] += values["on10_q"] - values["off10_q"]
    ranges = gcreadout.detector_range_db(values)
    assert ranges["i"] - ranges["q"] == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_range_error_takes_the_worse_channel_both_orders(tmp_path):
    for first, second in ((19.0, 17.0), (17.0, 19.0)):
        values = readings(first, second)
        log = "\n".join(f"{name} = {value!r}" for name, value in values.items())
        (tmp_path / "run.log").write_text(log + "\n")
        for name, gain_db in (("ac100.dat", 10.0), ("ac10.dat", -8.0)):
            volts = 10 ** (gain_db / 20) / 2
            (tmp_path / name).write_text(f"6e9 {volts} 0 6e9 {volts} 0\n")
        result = gcreadout.figures(tmp_path)
        assert result["range_error_db"] == pytest.approx(1.0, abs=1e-6)


def test_negative_low_reading_fails():
    values = readings(20.0, 20.0)
    values["on10_i"] = values["off10_i"] - 1e-6
    with pytest.raises(ValueError):
        gcreadout.detector_range_db(values)


def test_missing_measure_fails(tmp_path):
    (tmp_path / "run.log").write_text("off100_i = 0.16\n")
    with pytest.raises(ValueError):
        gcreadout.figures(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gcreadout.figures(tmp_path)
