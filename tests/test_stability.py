# ----------------------------------------------------------------------
# test_stability.py  tests of the stability bench reduction
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from chuq import stability

FREQ = np.array([1e7, 1e9, 6e9, 1e11])
CASES = Path(__file__).parent / "cases"


# ======================================================================
# Helpers
# ======================================================================

def write_level(folder, level, s):
    """Port files of a two-port with S-parameters s (2 x 2, every frequency)."""
    write_sweep(folder, level, [s] * len(FREQ))


def write_sweep(folder, level, sweep):
    """Port files of a two-port with one 2 x 2 matrix for each of FREQ."""
    for port in (1, 2):
        rows = []
        for freq, s in zip(FREQ, sweep):
            # In run k, V_j = (S_jk + delta_jk) / 2 for a 1 V source behind 50 ohm.
            volts = [(s[j][port - 1] + (1.0 if j == port - 1 else 0.0)) / 2.0 for j in (0, 1)]
            words = []
            for value in volts:
                words += [f"{freq:.10e}", f"{complex(value).real:.10e}", f"{complex(value).imag:.10e}"]
            rows.append(" ".join(words))
        (folder / f"{level}_port{port}.dat").write_text("\n".join(rows) + "\n")


ATTENUATOR = [[0.0, 0.5], [0.5, 0.0]]        # matched 6 dB pad, mu = 4
UNSTABLE = [[0.9, 0.2], [3.0, 0.5]]          # mu below 1
BLOCKED = [[0.0, 0.0], [0.01, 0.8]]          # below the DC blocks, mu = 1.25, S21 -40 dB


def mu_of(s):
    return float(stability.sparam.mu_edwards_sinsky(np.array([s], dtype=complex))[0])


# ======================================================================
# Known answers
# ======================================================================

def test_attenuator_gives_four(tmp_path):
    for level in stability.LEVELS:
        write_level(tmp_path, level, ATTENUATOR)
    result = stability.figures(tmp_path)
    assert result["mu_min"] == pytest.approx(4.0, rel=1e-6)
    assert result["mu_min_igc100"] == pytest.approx(4.0, rel=1e-6)
    assert result["mu_min_igc10"] == pytest.approx(4.0, rel=1e-6)


def test_unstable_two_port_reads_below_one(tmp_path):
    expected = 0.19 / (0.635 + 0.6)
    assert mu_of(UNSTABLE) == pytest.approx(expected, rel=1e-9)
    for level in stability.LEVELS:
        write_level(tmp_path, level, UNSTABLE)
    assert stability.figures(tmp_path)["mu_min"] == pytest.approx(expected, rel=1e-6)


# ======================================================================
# Worst of the two levels, in both orders
# ======================================================================

@pytest.mark.parametrize("worse", stability.LEVELS)
def test_least_level_is_taken(tmp_path, worse):
    for level in stability.LEVELS:
        write_level(tmp_path, level, UNSTABLE if level == worse else ATTENUATOR)
    result = stability.figures(tmp_path)
    assert result["mu_min"] == pytest.approx(mu_of(UNSTABLE), rel=1e-6)
    assert result[f"mu_min_{worse}"] == pytest.approx(mu_of(UNSTABLE), rel=1e-6)
    other = [level for level in stability.LEVELS if level != worse][0]
    assert result[f"mu_min_{other}"] == pytest.approx(4.0, rel=1e-6)


# ======================================================================
# Least mu where the amplifier has gain
# ======================================================================

def test_band_skips_the_blocked_low_end(tmp_path):
    sweep = [BLOCKED, ATTENUATOR, UNSTABLE, ATTENUATOR]
    for level in stability.LEVELS:
        write_sweep(tmp_path, level, sweep)
    result = stability.figures(tmp_path)
    assert mu_of(BLOCKED) == pytest.approx(1.25, rel=1e-9)
    assert result["mu_band_min"] == pytest.approx(mu_of(UNSTABLE), rel=1e-6)
    assert result["mu_band_freq_igc100_ghz"] == pytest.approx(6.0)
    assert result["mu_rf_min"] == pytest.approx(mu_of(UNSTABLE), rel=1e-6)


def test_band_ignores_a_low_mu_without_gain(tmp_path):
    # mu 1.25 below the blocks, mu 4 in band: the row figure and the band figure differ
    sweep = [BLOCKED, ATTENUATOR, ATTENUATOR, ATTENUATOR]
    for level in stability.LEVELS:
        write_sweep(tmp_path, level, sweep)
    result = stability.figures(tmp_path)
    assert result["mu_min"] == pytest.approx(1.25, rel=1e-6)
    assert result["mu_min_freq_igc10_ghz"] == pytest.approx(0.01)
    assert result["mu_band_min"] == pytest.approx(4.0, rel=1e-6)
    assert result["mu_band_freq_igc10_ghz"] == pytest.approx(1.0)
    assert result["mu_rf_min"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("worse", stability.LEVELS)
def test_band_takes_the_worse_level(tmp_path, worse):
    for level in stability.LEVELS:
        middle = UNSTABLE if level == worse else ATTENUATOR
        write_sweep(tmp_path, level, [BLOCKED, ATTENUATOR, middle, ATTENUATOR])
    result = stability.figures(tmp_path)
    assert result["mu_band_min"] == pytest.approx(mu_of(UNSTABLE), rel=1e-6)
    assert result[f"mu_band_{worse}"] == pytest.approx(mu_of(UNSTABLE), rel=1e-6)


def test_no_gain_anywhere_fails(tmp_path):
    for level in stability.LEVELS:
        write_level(tmp_path, level, BLOCKED)
    with pytest.raises(ValueError):
        stability.figures(tmp_path)


# ======================================================================
# Bad input
# ======================================================================

def test_missing_file_raises(tmp_path):
    write_level(tmp_path, "igc100", ATTENUATOR)
    with pytest.raises(FileNotFoundError):
        stability.figures(tmp_path)


def test_garbled_file_raises(tmp_path):
    for level in stability.LEVELS:
        write_level(tmp_path, level, ATTENUATOR)
    path = tmp_path / "igc10_port2.dat"
    path.write_text(path.read_text().replace("e", "x", 3))
    with pytest.raises(ValueError):
        stability.figures(tmp_path)


def test_main_fails_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main([]) != 0


def test_main_fails_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stability.main([]) != 0


# ======================================================================
# Pin bench
# ======================================================================
# Both cases at both gain ends. Each ground file holds 2 mA out of vss
# and 1 mA and 0.5 mA out of the returns, and each operating point 7 mA
# out of vss and 4.3 and 4.0 mA out of the returns, with vss 0.6 mV over
# the I return and the I return 0.06 mV over the Q return.

PIN_DC = (1.46e-3, 0.86e-3, 0.8e-3, 7.0e-3, 4.3e-3, 4.0e-3)


def write_pin_case(folder, unstable=None, dc=None):
    for level in stability.PIN_LEVELS:
        write_level(folder, level, UNSTABLE if level == unstable else ATTENUATOR)
        for port in (1, 2):
            rows = [" ".join(f"{freq:.10e} {current:.10e} 0.0" for current in (2e-3, 1e-3, 0.5e-3))
                    for freq in FREQ]
            (folder / f"{level}_ground{port}.dat").write_text("\n".join(rows) + "\n")
        values = (dc or {}).get(level, PIN_DC)
        (folder / f"{level}_dc.dat").write_text(" ".join(f"0.0 {value:.10e}" for value in values) + "\n")


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_pins_known_answer(tmp_path, monkeypatch, capsys):
    write_pin_case(tmp_path, unstable="shared_igc100")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main(["pins"]) == 0
    figures = printed(capsys)
    assert figures["mu_min"] == pytest.approx(mu_of(UNSTABLE), rel=1e-5)
    assert figures["mu_min_own_igc100"] == pytest.approx(4.0, rel=1e-5)
    assert figures["ac_current_vss_ma"] == pytest.approx(2.0, rel=1e-5)
    assert figures["ac_current_rfq_ma"] == pytest.approx(0.5, rel=1e-5)
    assert figures["rfi_current_own_igc10_ma"] == pytest.approx(4.3, rel=1e-5)
    assert figures["vss_offset_shared_igc100_mv"] == pytest.approx(0.6, rel=1e-5)
    assert figures["return_offset_shared_igc100_mv"] == pytest.approx(0.06, rel=1e-5)
    assert figures["ground_offset_mv"] == pytest.approx(0.06, rel=1e-5)


@pytest.mark.parametrize("unstable", ["own_igc10", "shared_igc100"])
def test_pins_least_case_in_both_orders(tmp_path, unstable):
    write_pin_case(tmp_path, unstable=unstable)
    result = stability.figures(tmp_path, stability.PIN_LEVELS)
    assert result["mu_min"] == pytest.approx(mu_of(UNSTABLE), rel=1e-5)
    assert result[f"mu_min_{unstable}"] == pytest.approx(mu_of(UNSTABLE), rel=1e-5)


@pytest.mark.parametrize("level", ["own_igc100", "shared_igc10"])
@pytest.mark.parametrize("sign", [1, -1])
def test_pins_offset_of_either_sign(tmp_path, level, sign):
    volts = (0.3e-3, 0.8e-3, 0.8e-3 - sign * 0.2e-3)
    write_pin_case(tmp_path, dc={level: (*volts, 1.5e-3, 4.3e-3, 4.0e-3)})
    result = stability.pin_figures(tmp_path)
    assert result[f"return_offset_{level}_mv"] == pytest.approx(sign * 0.2)
    assert result["ground_offset_mv"] == pytest.approx(0.2)


@pytest.mark.parametrize("pin", range(3))
def test_pins_each_shorted_pin_fails(tmp_path, monkeypatch, pin):
    values = list(PIN_DC)
    values[3 + pin] = -1.0e-3
    write_pin_case(tmp_path, dc={"shared_igc10": values})
    with pytest.raises(ValueError, match="shorted"):
        stability.pin_figures(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main(["pins"]) != 0


def test_pins_dead_ac_sense_fails(tmp_path):
    write_pin_case(tmp_path)
    path = tmp_path / "own_igc10_ground2.dat"
    lines = path.read_text().splitlines()
    words = lines[2].split()
    words[4] = "1.0e-09"
    lines[2] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="shorted"):
        stability.pin_figures(tmp_path)


def test_pins_garbled_ground_fails(tmp_path, monkeypatch):
    write_pin_case(tmp_path)
    path = tmp_path / "own_igc10_ground1.dat"
    path.write_text(path.read_text().replace("e-03", "x-03", 2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main(["pins"]) != 0


@pytest.mark.parametrize("name", ["shared_igc10_ground2.dat", "own_igc100_dc.dat", "shared_igc100_port1.dat"])
def test_pins_missing_file_fails(tmp_path, monkeypatch, name):
    write_pin_case(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main(["pins"]) != 0


def test_ideal_bench_files_fail_the_pin_bench(tmp_path, monkeypatch):
    for level in stability.LEVELS:
        write_level(tmp_path, level, ATTENUATOR)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main([]) == 0
    assert stability.main(["pins"]) != 0


def test_unknown_argument_fails(tmp_path, monkeypatch):
    write_pin_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main(["pin"]) != 0
