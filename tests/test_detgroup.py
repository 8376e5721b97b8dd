# ----------------------------------------------------------------------
# test_detgroup.py  detector group reduction
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from chuq import bandcheck, detgroup, readout, screen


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


BAND = np.linspace(4e9, 8e9, 81)
NOISE_FREQ = np.logspace(-3, 5, 81)


def wrdata(path, freq, columns):
    path.write_text("".join(" ".join(f"{f:.9e} {v.real:.12e} {v.imag:.12e}" for v in row) + "\n"
                            for f, row in zip(freq, columns)))


def node_gates(v_i, v_q):
    """Gate-source voltages of the I, Q and sum nodes."""
    return [v_i / 2, v_q / 2, (v_i + v_q) / 2]


def write_band(folder, v_i, v_q, band_i=None, band_q=None, density=1e-7):
    """Band AC of the whole circuit: the pins at every band point (the
    calibration pins unless given), 0.1 reflection at RFIN, and white
    DET noise of the given density."""
    band_i = np.full(len(BAND), v_i) if band_i is None else np.asarray(band_i)
    band_q = np.full(len(BAND), v_q) if band_q is None else np.asarray(band_q)
    wrdata(folder / "gates.dat", [6e9], [node_gates(v_i, v_q)])
    wrdata(folder / "band.dat", BAND, [[0.55 + 0j, a, b] for a, b in zip(band_i, band_q)])
    wrdata(folder / "band_gates.dat", BAND, [node_gates(a, b) for a, b in zip(band_i, band_q)])
    for code in readout.CODES:
        (folder / f"noise_{code}.dat").write_text("".join(f"{f:.10e} {density:.10e}\n" for f in NOISE_FREQ))


def write_run(folder, values, v_i, v_q):
    (folder / "run.log").write_text("Note: header\n" + log_text(values))
    (folder / "pins.dat").write_text(
        f"6e9 {v_i.real:.12e} {v_i.imag:.12e} 6e9 {v_q.real:.12e} {v_q.imag:.12e}\n")
    write_band(folder, v_i, v_q)


def pins(amp_db, degrees):
    """IOUT and QOUT with Q lagging I by degrees."""
    return 0.1 * 10 ** (amp_db / 20) + 0j, 0.1 * np.exp(-1j * math.radians(degrees))


def harmonics_table(path, shifts):
    """A harmonics table of the given (dB, degrees) shift at each corner,
    one number for every step, and their mean as the correction."""
    table = {corner: (np.full(9, amp), np.full(9, phase)) for corner, (amp, phase) in shifts.items()}
    path.write_text(bandcheck.table_text(table, table))
    return path


@pytest.fixture(autouse=True)
def flat_harmonics(tmp_path_factory, monkeypatch):
    """No harmonic shift at tt, the corner of every run here."""
    path = harmonics_table(tmp_path_factory.mktemp("table") / "harmonics.toml", {"tt": (0.0, 0.0)})
    monkeypatch.setattr(screen, "HARMONICS_FILE", path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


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


# ======================================================================
# Band screen
# ======================================================================

def band_pins(amp_db, degrees, gain_db=7.0):
    """Pins per volt of EMF at RFIN for a band whose imbalance is the same
    at every point."""
    v_i, v_q = pins(amp_db, degrees)
    scale = 10 ** (gain_db / 20) / 2 / abs(v_i)
    return np.full(len(BAND), v_i * scale), np.full(len(BAND), v_q * scale)


def test_band_readout_matches_a_flat_band(tmp_path):
    write_run(tmp_path, readings_for(1e-3 * 10 ** 0.05, 1e-3, 93), *pins(0.5, 93))
    write_band(tmp_path, *pins(0.5, 93), *band_pins(0.3, 92.0))
    figures = detgroup.figures(tmp_path)
    assert figures["band_sp_phase_deg"] == pytest.approx(2.0, abs=1e-6)
    assert figures["band_read_phase_deg"] == pytest.approx(2.0, abs=1e-6)
    assert figures["band_read_amp_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["band_phase_error_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["meets_rows"] == 1.0
    assert figures["band_pass_pct"] == 100.0
    assert figures["good_pass_share"] == 1.0


def test_sum_detector_error_carries_to_every_step(tmp_path):
    # the sum detector reads 2 % high at the pins, so every step reads low
    values = readings_for(1e-3, 1e-3, 90)
    values["on_s"] = values["off_s"] + 1.02 * (values["on_s"] - values["off_s"])
    write_run(tmp_path, values, *pins(0.0, 90))
    write_band(tmp_path, *pins(0.0, 90), *band_pins(0.0, 91.0))
    figures = detgroup.figures(tmp_path)
    assert figures["band_phase_error_signed_deg"] == pytest.approx(-math.degrees(math.asin(0.02)), abs=0.03)


@pytest.mark.parametrize("outside", [(0.0, 95.5), (1.2, 90.0)])
def test_a_die_outside_the_rows_counts_as_no_pass(tmp_path, outside):
    write_run(tmp_path, readings_for(1e-3, 1e-3, 90), *pins(0.0, 90))
    write_band(tmp_path, *pins(0.0, 90), *band_pins(*outside))
    figures = detgroup.figures(tmp_path)
    assert figures["meets_rows"] == 0.0
    assert figures["good_pass_share"] == 0.0


def test_screen_fails_a_good_die_over_the_phase_limit(tmp_path):
    write_run(tmp_path, readings_for(1e-3, 1e-3, 90), *pins(0.0, 90))
    write_band(tmp_path, *pins(0.0, 90), *band_pins(0.0, 94.8))
    figures = detgroup.figures(tmp_path)
    assert figures["meets_rows"] == 1.0
    assert figures["band_pass_pct"] == 0.0
    assert figures["good_pass_share"] == 0.0


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_harmonic_shift_less_correction_moves_every_step(tmp_path, monkeypatch, sign):
    # slow_cold reads 1 degree over the mean of the two corners, fast_cold 1 under
    path = harmonics_table(tmp_path / "table.toml", {"slow_cold": (0.1 * sign, 2.0 * sign), "fast_cold": (0.0, 0.0)})
    monkeypatch.setattr(screen, "HARMONICS_FILE", path)
    write_run(tmp_path, readings_for(1e-3, 1e-3, 90), *pins(0.0, 90))
    write_band(tmp_path, *pins(0.0, 90), *band_pins(0.0, 92.0))
    high = detgroup.figures(tmp_path, corner="slow_cold")
    low = detgroup.figures(tmp_path, corner="fast_cold")
    assert high["band_read_phase_deg"] == pytest.approx(abs(2.0 + sign), abs=1e-6)
    assert low["band_read_phase_deg"] == pytest.approx(abs(2.0 - sign), abs=1e-6)
    assert high["band_read_amp_db"] == pytest.approx(0.05, abs=1e-6)
    assert high["band_phase_error_deg"] == pytest.approx(0.0, abs=1e-6)


def test_screen_limit_applies_after_the_shift(tmp_path, monkeypatch):
    limit = detgroup.PASS_LIMITS["phase_deg"]
    path = harmonics_table(tmp_path / "table.toml", {"slow_cold": (0.0, 1.0), "fast_cold": (0.0, -1.0)})
    monkeypatch.setattr(screen, "HARMONICS_FILE", path)
    write_run(tmp_path, readings_for(1e-3, 1e-3, 90), *pins(0.0, 90))
    write_band(tmp_path, *pins(0.0, 90), *band_pins(0.0, 90.0 + limit - 0.5), density=1e-9)
    assert detgroup.figures(tmp_path, corner="slow_cold")["band_pass_pct"] == 0.0
    assert detgroup.figures(tmp_path, corner="fast_cold")["band_pass_pct"] == 100.0


@pytest.mark.parametrize("degrees", [92.0, 88.0])
def test_corner_missing_from_the_table_reads_the_residual_further_out(tmp_path, monkeypatch, degrees):
    # residual 1 degree and 0.05 dB: 2 degrees either way reads 3
    path = harmonics_table(tmp_path / "table.toml", {"slow_cold": (0.1, 2.0), "fast_cold": (0.0, 0.0)})
    monkeypatch.setattr(screen, "HARMONICS_FILE", path)
    write_run(tmp_path, readings_for(1e-3, 1e-3, 90), *pins(0.0, 90))
    write_band(tmp_path, *pins(0.0, 90), *band_pins(-0.2, degrees))
    figures = detgroup.figures(tmp_path, corner="tester_slow_cold")
    assert figures["band_shift_listed"] == 0.0
    assert figures["band_read_phase_deg"] == pytest.approx(3.0, abs=1e-6)
    assert figures["band_read_amp_db"] == pytest.approx(0.25, abs=1e-6)
    assert detgroup.figures(tmp_path, corner="slow_cold")["band_shift_listed"] == 1.0


def test_no_corner_fails(tmp_path, monkeypatch):
    write_run(tmp_path, readings_for(1e-3, 1e-3, 90), *pins(0.0, 90))
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(screen.ScreenError):
        detgroup.figures(tmp_path)


def test_garbled_table_fails(tmp_path, monkeypatch):
    path = tmp_path / "table.toml"
    path.write_text("steps_ghz = [4.0, 4.5\n")
    monkeypatch.setattr(screen, "HARMONICS_FILE", path)
    write_run(tmp_path, readings_for(1e-3, 1e-3, 90), *pins(0.0, 90))
    with pytest.raises(screen.ScreenError):
        detgroup.figures(tmp_path)


@pytest.mark.parametrize("name", ["band.dat", "band_gates.dat", "gates.dat", "noise_q.dat"])
def test_missing_band_file_fails(tmp_path, name):
    write_run(tmp_path, readings_for(1e-3, 1e-3, 90), *pins(0.0, 90))
    (tmp_path / name).unlink()
    with pytest.raises(FileNotFoundError):
        detgroup.figures(tmp_path)


def test_summary_counts_samples_and_nominal(tmp_path):
    from chuq import screen
    for name, degrees in (("tt", 91.0), ("tt_sample_1", 92.0), ("tt_sample_2", 95.5)):
        run = tmp_path / name
        run.mkdir()
        write_run(run, readings_for(1e-3, 1e-3, 90), *pins(0.0, 90))
        write_band(run, *pins(0.0, 90), *band_pins(0.0, degrees))
    row = screen.summary(tmp_path)["tt"]
    assert (row["samples"], row["good"]) == (2, 1)
    assert row["share"] == pytest.approx(0.5)
    assert row["nominal"] == 100.0
    assert row["worst_read_deg"] == pytest.approx(5.5, abs=1e-6)


def test_summary_of_an_empty_folder_fails(tmp_path):
    from chuq import screen
    with pytest.raises(screen.ScreenError):
        screen.summary(tmp_path)
