# ----------------------------------------------------------------------
# test_testmode.py  readings of the testmode bench
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from chuq import readout, testmode


def log_text(values):
    return "\n".join(f"{name:<20}=  {value:.9e} from=  8.0e-08 to=  1.0e-07" for name, value in values.items()) + "\n"


def halves(readings, drift=0.0, offset_drift=0.0):
    """Half-window means of every reading, each moving by its drift."""
    values = {}
    for code in readout.CODES:
        for half, step in (("", drift), ("off_", offset_drift)):
            name = ("on_" if half == "" else "off_") + code
            if name in readings:
                values["first_" + half + code] = readings[name] - step / 4
                values["second_" + half + code] = readings[name] + step / 4
    return values


def write_bench(folder, readings, s21, s31, ripple=2e-5, drift=0.0, offset_drift=0.0):
    values = dict(readings) | {name: ripple for name in testmode.RIPPLES} | halves(readings, drift, offset_drift)
    (folder / "run.log").write_text("Note: header\n" + log_text(values))
    (folder / "sp6.dat").write_text(f"6e9 {s21.real:.12e} {s21.imag:.12e} 6e9 {s31.real:.12e} {s31.imag:.12e}\n")


def readings_for(p_i, p_q, degrees, offset=0.16):
    p_s = p_i + p_q + 2 * math.sqrt(p_i * p_q) * math.cos(math.radians(degrees))
    return {"off_i": offset, "off_q": offset, "off_s": offset,
            "on_i": offset + p_i, "on_q": offset + p_q, "on_s": offset + p_s}


# ======================================================================
# Known answers
# ======================================================================

def test_detector_agrees_with_sparam(tmp_path):
    gain = 10 ** (0.3 / 20)
    s21 = 2.0 * gain * np.exp(1j * math.radians(93))
    s31 = 2.0 + 0j
    write_bench(tmp_path, readings_for(1e-3 * 10 ** 0.03, 1e-3, 93), s21, s31)
    figures = testmode.figures(tmp_path)
    assert figures["amp_error_db"] == pytest.approx(0.0, abs=1e-4)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-3)
    assert figures["sp_phase_deg"] == pytest.approx(3.0, abs=1e-6)
    assert figures["settle_mv"] == pytest.approx(0.02, rel=1e-6)


def test_detector_error_of_known_size(tmp_path):
    write_bench(tmp_path, readings_for(2e-3, 1e-3, 90), 2.0j + 0, 2.0 + 0j)
    figures = testmode.figures(tmp_path)
    assert figures["amp_error_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-3)


def test_largest_ripple_taken_in_either_order(tmp_path):
    values = readings_for(1e-3, 1e-3, 90)
    for big in ("ripple_off_i", "ripple_on_s"):
        ripples = {name: 1e-5 for name in testmode.RIPPLES} | {big: 3e-4}
        (tmp_path / "run.log").write_text(log_text(values | ripples | halves(values)))
        (tmp_path / "sp6.dat").write_text("6e9 0 2 6e9 2 0\n")
        assert testmode.figures(tmp_path)["settle_mv"] == pytest.approx(0.3, rel=1e-6)


def test_drift_of_known_size(tmp_path):
    # 2 uV across the window on a 1 mV reading is 0.2 %
    write_bench(tmp_path, readings_for(1e-3, 1e-3, 90), 2.0j, 2.0 + 0j, drift=2e-6)
    figures = testmode.figures(tmp_path)
    for code in readout.CODES:
        assert figures[f"drift_{code}_uv"] == pytest.approx(2.0, rel=1e-4)
    assert figures["drift_i_pct"] == pytest.approx(0.2, rel=1e-4)
    assert figures["drift_s_pct"] == pytest.approx(0.2 / 2, rel=1e-4)


def test_offset_drift_of_known_size(tmp_path):
    # 3 uV across an RF-off window against 2 mV corrected is 0.15 %
    write_bench(tmp_path, readings_for(2e-3, 1e-3, 90), 2.0j, 2.0 + 0j, drift=1e-6, offset_drift=3e-6)
    figures = testmode.figures(tmp_path)
    assert figures["drift_off_i_uv"] == pytest.approx(3.0, rel=1e-4)
    assert figures["drift_off_i_pct"] == pytest.approx(0.15, rel=1e-4)
    assert figures["drift_off_q_pct"] == pytest.approx(0.3, rel=1e-4)
    assert figures["drift_i_uv"] == pytest.approx(1.0, rel=1e-4)


def test_offset_drift_apart_from_reading_drift(tmp_path):
    values = readings_for(1e-3, 1e-3, 90)
    log = values | {name: 1e-5 for name in testmode.RIPPLES} | halves(values, 0.0, 0.0)
    log["second_off_s"] += 1e-6
    (tmp_path / "run.log").write_text(log_text(log))
    (tmp_path / "sp6.dat").write_text("6e9 0 2 6e9 2 0\n")
    figures = testmode.figures(tmp_path)
    assert figures["drift_off_s_uv"] == pytest.approx(2.0, rel=1e-4)
    assert figures["drift_s_uv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["drift_off_i_uv"] == pytest.approx(0.0, abs=1e-6)


def test_falling_drift_keeps_its_sign(tmp_path):
    write_bench(tmp_path, readings_for(1e-3, 1e-3, 90), 2.0j, 2.0 + 0j, drift=-4e-6)
    figures = testmode.figures(tmp_path)
    assert figures["drift_q_uv"] == pytest.approx(-4.0, rel=1e-4)
    assert figures["drift_q_pct"] == pytest.approx(0.4, rel=1e-4)


# ======================================================================
# Refused input
# ======================================================================

@pytest.mark.parametrize("missing", ["second_q", "first_off_i"])
def test_missing_half_window_fails(tmp_path, missing):
    values = readings_for(1e-3, 1e-3, 90)
    log = values | {name: 1e-5 for name in testmode.RIPPLES} | halves(values)
    del log[missing]
    (tmp_path / "run.log").write_text(log_text(log))
    (tmp_path / "sp6.dat").write_text("6e9 0 2 6e9 2 0\n")
    with pytest.raises(ValueError):
        testmode.figures(tmp_path)


def test_garbled_half_window_fails(tmp_path):
    values = readings_for(1e-3, 1e-3, 90)
    write_bench(tmp_path, values, 2.0j, 2.0 + 0j)
    text = (tmp_path / "run.log").read_text()
    line = next(line for line in text.splitlines() if line.startswith("second_off_q"))
    (tmp_path / "run.log").write_text(text.replace(line, "second_off_q        =  failed"))
    with pytest.raises(ValueError):
        testmode.figures(tmp_path)


def test_missing_measure_fails(tmp_path):
    values = readings_for(1e-3, 1e-3, 90)
    del values["on_s"]
    write_bench(tmp_path, values, 2.0j, 2.0 + 0j)
    with pytest.raises(ValueError):
        testmode.figures(tmp_path)


def test_failed_measure_fails():
    with pytest.raises(ValueError):
        testmode.measures("on_i = failed\n", ["on_i"])


def test_repeated_measure_fails():
    with pytest.raises(ValueError):
        testmode.measures("on_i = 1.0\non_i = 2.0\n", ["on_i"])


def test_falling_detector_fails(tmp_path):
    values = readings_for(1e-3, 1e-3, 90)
    values = {name: (-value if name.startswith("on") else value) for name, value in values.items()}
    write_bench(tmp_path, values, 2.0j, 2.0 + 0j)
    with pytest.raises(readout.ReadoutError):
        testmode.figures(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        testmode.figures(tmp_path)
    values = readings_for(1e-3, 1e-3, 90)
    (tmp_path / "run.log").write_text(log_text(values | {n: 1e-5 for n in testmode.RIPPLES} | halves(values)))
    with pytest.raises(FileNotFoundError):
        testmode.figures(tmp_path)
