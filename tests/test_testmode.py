# ----------------------------------------------------------------------
# test_testmode.py  readings of the testmode bench
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from chuq import bandcheck, readout, screen, testmode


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


FREQ = np.logspace(-3, 5, 81)


def write_spectrum(path, density):
    path.write_text("".join(f"{f:.10e} {d:.10e}\n" for f, d in zip(FREQ, density)))


def write_noise(folder, densities=None, low_ratio=0.1):
    """DET spectra of the three codes (1/f, 1 uV/rtHz at 1 Hz unless
    given) and the low-gain pin voltages at low_ratio of sp6.dat's."""
    densities = densities or {code: 1e-6 / np.sqrt(FREQ) for code in readout.CODES}
    for code in readout.CODES:
        write_spectrum(folder / f"noise_{code}.dat", densities[code])
    high = np.loadtxt(folder / "sp6.dat")
    low = high.copy()
    low[[1, 2, 4, 5]] *= low_ratio
    (folder / "sp6_low.dat").write_text(" ".join(f"{value:.12e}" for value in low) + "\n")


def write_bench(folder, readings, s21, s31, ripple=2e-5, drift=0.0, offset_drift=0.0):
    values = dict(readings) | {name: ripple for name in testmode.RIPPLES} | halves(readings, drift, offset_drift)
    (folder / "run.log").write_text("Note: header\n" + log_text(values))
    (folder / "sp6.dat").write_text(f"6e9 {s21.real:.12e} {s21.imag:.12e} 6e9 {s31.real:.12e} {s31.imag:.12e}\n")
    write_noise(folder)


def readings_for(p_i, p_q, degrees, offset=0.16):
    p_s = p_i + p_q + 2 * math.sqrt(p_i * p_q) * math.cos(math.radians(degrees))
    return {"off_i": offset, "off_q": offset, "off_s": offset,
            "on_i": offset + p_i, "on_q": offset + p_q, "on_s": offset + p_s}


# ======================================================================
# Known answers
# ======================================================================

def correction_table(path, phase_deg=0.0, amp_db=0.0):
    """A harmonics table whose correction is the given one at every step."""
    table = {"tt": (np.full(9, amp_db), np.full(9, phase_deg))}
    path.write_text(bandcheck.table_text(table, table))
    return path


@pytest.fixture(autouse=True)
def no_correction(tmp_path_factory, monkeypatch):
    monkeypatch.setattr(screen, "HARMONICS_FILE", correction_table(tmp_path_factory.mktemp("table") / "h.toml"))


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
        write_noise(tmp_path)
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
    write_noise(tmp_path)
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
# Device noise through the meter timing
# ======================================================================

def test_white_reading_noise_of_known_size(tmp_path):
    # 1 uV/rtHz white, N pairs of aperture T: sqrt(S0 / (N T))
    write_bench(tmp_path, readings_for(1e-3, 1e-3, 90), 2.0j, 2.0 + 0j)
    write_noise(tmp_path, {code: np.full(len(FREQ), 1e-6) for code in readout.CODES})
    figures = testmode.figures(tmp_path)
    timing = testmode.PROCEDURE
    expected = 1e6 * math.sqrt(1e-12 / (timing.pairs * timing.aperture))
    for code in readout.CODES:
        assert figures[f"reading_noise_{code}_uv"] == pytest.approx(expected, rel=0.01)
    assert figures["det_noise_uv_rthz"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("loud", ["i", "s"])
def test_largest_noise_taken_in_either_order(tmp_path, loud):
    write_bench(tmp_path, readings_for(1e-3, 1e-3, 90), 2.0j, 2.0 + 0j)
    densities = {code: (3e-6 if code == loud else 1e-6) / np.sqrt(FREQ) for code in readout.CODES}
    write_noise(tmp_path, densities)
    figures = testmode.figures(tmp_path)
    assert figures["det_noise_uv_rthz"] == pytest.approx(3.0, rel=1e-6)
    assert figures[f"det_noise_{loud}_uv_rthz"] == pytest.approx(3.0, rel=1e-6)
    assert figures["reading_noise_uv"] == pytest.approx(3 * figures["reading_noise_q_uv"], rel=1e-6)


def test_low_gain_readings_follow_the_ac_ratio(tmp_path):
    # 20 dB less gain at IGC 10 uA is a hundredth of the power
    write_bench(tmp_path, readings_for(2e-3, 1e-3, 90), 2.0j, 2.0 + 0j)
    write_noise(tmp_path, low_ratio=0.1)
    figures = testmode.figures(tmp_path)
    assert figures["low_i_uv"] == pytest.approx(20.0, rel=1e-6)
    assert figures["low_q_uv"] == pytest.approx(10.0, rel=1e-6)


def test_meter_noise_alone_of_known_size(tmp_path):
    # the meter's noise on N on and N off readings is sqrt(2 / N) of its
    # own on a corrected 1 mV reading, and at 90 degrees the phase moves by
    # sqrt(3) sigma / 2P radians and the amplitude by 10 sqrt(2) sigma / (P ln 10) dB
    write_bench(tmp_path, readings_for(1e-3, 1e-3, 90), 2.0j, 2.0 + 0j)
    write_noise(tmp_path, {code: 1e-12 / np.sqrt(FREQ) for code in readout.CODES})
    figures = testmode.figures(tmp_path)
    sigma = testmode.METER_NOISE * math.sqrt(2 / testmode.PROCEDURE.pairs) / 1e-3
    assert figures["noise_phase_error_deg"] == pytest.approx(1.96 * math.degrees(math.sqrt(3) * sigma / 2), rel=0.05)
    assert figures["noise_amp_error_db"] == pytest.approx(1.96 * 10 * math.sqrt(2) * sigma / math.log(10), rel=0.05)
    assert figures["screen_pass_pct"] == pytest.approx(100.0)


def test_quiet_die_outside_the_phase_limit_fails(tmp_path):
    degrees = 90 + testmode.PASS_LIMITS["phase_deg"] + 0.5
    write_bench(tmp_path, readings_for(1e-3, 1e-3, degrees), 2.0j * np.exp(1j * math.radians(degrees - 90)), 2.0 + 0j)
    write_noise(tmp_path, {code: 1e-9 / np.sqrt(FREQ) for code in readout.CODES})
    assert testmode.figures(tmp_path)["screen_pass_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("correction, passed", [(1.0, 100.0), (-1.0, 0.0)])
def test_procedure_correction_is_taken_off_the_reading(tmp_path, monkeypatch, correction, passed):
    # the die reads 0.5 degrees over the limit; taking 1 degree off passes it
    degrees = 90 + testmode.PASS_LIMITS["phase_deg"] + 0.5
    monkeypatch.setattr(screen, "HARMONICS_FILE", correction_table(tmp_path / "h.toml", correction))
    write_bench(tmp_path, readings_for(1e-3, 1e-3, degrees), 2.0j * np.exp(1j * math.radians(degrees - 90)), 2.0 + 0j)
    write_noise(tmp_path, {code: 1e-9 / np.sqrt(FREQ) for code in readout.CODES})
    assert testmode.figures(tmp_path)["screen_pass_pct"] == pytest.approx(passed)


def test_noise_widens_the_readout_error(tmp_path):
    write_bench(tmp_path, readings_for(1e-3, 1e-3, 90), 2.0j, 2.0 + 0j)
    quiet = testmode.figures(tmp_path)["noise_phase_error_deg"]
    write_noise(tmp_path, {code: 3e-5 / np.sqrt(FREQ) for code in readout.CODES})
    loud = testmode.figures(tmp_path)["noise_phase_error_deg"]
    assert loud > 10 * quiet


# ======================================================================
# Refused input
# ======================================================================

@pytest.mark.parametrize("name", ["noise_s.dat", "sp6_low.dat"])
def test_missing_noise_file_fails(tmp_path, name):
    write_bench(tmp_path, readings_for(1e-3, 1e-3, 90), 2.0j, 2.0 + 0j)
    (tmp_path / name).unlink()
    with pytest.raises(FileNotFoundError):
        testmode.figures(tmp_path)


def test_garbled_noise_spectrum_fails(tmp_path):
    write_bench(tmp_path, readings_for(1e-3, 1e-3, 90), 2.0j, 2.0 + 0j)
    text = (tmp_path / "noise_q.dat").read_text().splitlines()
    text[40] = "1.0e+01 nan"
    (tmp_path / "noise_q.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        testmode.figures(tmp_path)

@pytest.mark.parametrize("missing", ["second_q", "first_off_i"])
def test_missing_half_window_fails(tmp_path, missing):
    values = readings_for(1e-3, 1e-3, 90)
    log = values | {name: 1e-5 for name in testmode.RIPPLES} | halves(values)
    del log[missing]
    (tmp_path / "run.log").write_text(log_text(log))
    (tmp_path / "sp6.dat").write_text("6e9 0 2 6e9 2 0\n")
    write_noise(tmp_path)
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
