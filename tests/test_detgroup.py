# ----------------------------------------------------------------------
# test_detgroup.py  detector group reduction
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from chuq import detgroup, readout


def log_text(values):
    return "\n".join(f"{name:<20}=  {value:.12e}" for name, value in values.items()) + "\n"


def readings_for(p_i, p_q, degrees, offset=0.11, drift=0.0):
    p_s = p_i + p_q + 2 * math.sqrt(p_i * p_q) * math.cos(math.radians(degrees))
    values = {}
    for code, power in zip(readout.CODES, (p_i, p_q, p_s)):
        values["off_" + code] = offset
        values["on_" + code] = offset + power
        values["early_" + code] = offset + power - drift
    return values


def write_run(folder, values, v_i, v_q):
    (folder / "run.log").write_text("Note: header\n" + log_text(values))
    (folder / "pins.dat").write_text(
        f"6e9 {v_i.real:.12e} {v_i.imag:.12e} 6e9 {v_q.real:.12e} {v_q.imag:.12e}\n")


def pins(amp_db, degrees):
    """IOUT and QOUT with Q lagging I by degrees."""
    return 0.1 * 10 ** (amp_db / 20) + 0j, 0.1 * np.exp(-1j * math.radians(degrees))


# ======================================================================
# Known answers
# ======================================================================

def test_readout_matches_the_pins(tmp_path):
    write_run(tmp_path, readings_for(1e-3 * 10 ** 0.05, 1e-3, 93), *pins(0.5, 93))
    figures = detgroup.figures(tmp_path)
    assert figures["pin_amp_db"] == pytest.approx(0.5, abs=1e-9)
    assert figures["pin_phase_deg"] == pytest.approx(3.0, abs=1e-9)
    assert figures["amp_error_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["p_i_mv"] == pytest.approx(10 ** 0.05, rel=1e-9)


def test_error_of_known_size_and_sign(tmp_path):
    # detectors read 0.5 dB and 3 degrees, the pins 0 dB and -3 degrees
    write_run(tmp_path, readings_for(1e-3 * 10 ** 0.05, 1e-3, 93), *pins(0.0, 87))
    figures = detgroup.figures(tmp_path)
    assert figures["amp_error_db"] == pytest.approx(0.5, abs=1e-6)
    assert figures["phase_error_deg"] == pytest.approx(6.0, abs=1e-6)


def test_drift_against_each_reading(tmp_path):
    write_run(tmp_path, readings_for(2e-3, 1e-3, 90, drift=4e-6), *pins(3.0103, 90))
    figures = detgroup.figures(tmp_path)
    assert figures["drift_i_uv"] == pytest.approx(4.0, rel=1e-6)
    assert figures["drift_i_pct"] == pytest.approx(0.2, rel=1e-6)
    assert figures["drift_q_pct"] == pytest.approx(0.4, rel=1e-6)


def test_falling_drift_keeps_its_sign(tmp_path):
    values = readings_for(1e-3, 2e-3, 90)
    values["early_s"] = values["on_s"] + 6e-6
    write_run(tmp_path, values, *pins(-3.0103, 90))
    figures = detgroup.figures(tmp_path)
    assert figures["drift_s_uv"] == pytest.approx(-6.0, rel=1e-6)
    assert figures["drift_s_pct"] == pytest.approx(0.2, rel=1e-6)
    assert figures["drift_i_uv"] == pytest.approx(0.0, abs=1e-6)


# ======================================================================
# Refused input
# ======================================================================

def test_missing_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        detgroup.figures(tmp_path)
    (tmp_path / "run.log").write_text(log_text(readings_for(1e-3, 1e-3, 90)))
    with pytest.raises(FileNotFoundError):
        detgroup.figures(tmp_path)


def test_failed_measure_fails(tmp_path):
    values = readings_for(1e-3, 1e-3, 90)
    write_run(tmp_path, values, *pins(0.0, 90))
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace(f"{values['on_s']:.12e}", "failed"))
    with pytest.raises(ValueError):
        detgroup.figures(tmp_path)


def test_missing_early_window_fails(tmp_path):
    values = readings_for(1e-3, 1e-3, 90)
    del values["early_q"]
    write_run(tmp_path, values, *pins(0.0, 90))
    with pytest.raises(ValueError):
        detgroup.figures(tmp_path)


def test_garbled_early_window_fails(tmp_path):
    values = readings_for(1e-3, 1e-3, 90, drift=2e-6)
    write_run(tmp_path, values, *pins(0.0, 90))
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace(f"{values['early_i']:.12e}", "1.2.3e-1"))
    with pytest.raises(ValueError):
        detgroup.figures(tmp_path)


def test_garbled_pins_fail(tmp_path):
    write_run(tmp_path, readings_for(1e-3, 1e-3, 90), *pins(0.0, 90))
    (tmp_path / "pins.dat").write_text("6e9 0.1 0.0\n")
    with pytest.raises(ValueError):
        detgroup.figures(tmp_path)


def test_reading_below_offset_fails(tmp_path):
    values = readings_for(1e-3, 1e-3, 90)
    values["on_q"] = values["off_q"] - 1e-4
    write_run(tmp_path, values, *pins(0.0, 90))
    with pytest.raises(readout.ReadoutError):
        detgroup.figures(tmp_path)
