# ----------------------------------------------------------------------
# test_stability.py  tests of the stability bench reduction
# ----------------------------------------------------------------------

import shutil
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
# Pin bench: ground current
# ======================================================================
# Each ground file holds a current of a - 0.5j a, so |i| is 1.118 a.

def test_pins_known_answer(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "stability_pins_known"))
    assert stability.main(["pins"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mu_min"]) == pytest.approx(mu_of(UNSTABLE), rel=1e-5)
    assert float(printed["mu_min_igc100"]) == pytest.approx(4.0, rel=1e-5)
    assert float(printed["ground_current_ma"]) == pytest.approx(2.0 * 1.25 ** 0.5, rel=1e-5)


def test_pins_worst_in_both_orders():
    first = CASES / "stability_pins_known"
    second = CASES / "stability_pins_swapped"
    assert stability.ground_current(first) == pytest.approx(stability.ground_current(second))
    assert stability.figures(first)["mu_min"] == pytest.approx(stability.figures(second)["mu_min"])
    assert stability.figures(first)["mu_min_igc10"] == pytest.approx(mu_of(UNSTABLE), rel=1e-5)
    assert stability.figures(second)["mu_min_igc100"] == pytest.approx(mu_of(UNSTABLE), rel=1e-5)


def test_pins_shorted_ground_fails(monkeypatch):
    folder = CASES / "stability_pins_shorted"
    with pytest.raises(ValueError, match="shorted"):
        stability.ground_current(folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert stability.main(["pins"]) != 0


def test_pins_current_under_floor_fails(tmp_path):
    shutil.copytree(CASES / "stability_pins_known", tmp_path, dirs_exist_ok=True)
    path = tmp_path / "igc100_ground1.dat"
    lines = path.read_text().splitlines()
    lines[2] = "6.0000000000e+09 1.0000000000e-09 0.0000000000e+00"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="shorted"):
        stability.ground_current(tmp_path)


def test_pins_garbled_ground_fails(tmp_path, monkeypatch):
    shutil.copytree(CASES / "stability_pins_known", tmp_path, dirs_exist_ok=True)
    path = tmp_path / "igc10_ground1.dat"
    path.write_text(path.read_text().replace("e-03", "x-03", 2))
    with pytest.raises(ValueError):
        stability.ground_current(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main(["pins"]) != 0


def test_pins_missing_ground_fails(tmp_path, monkeypatch):
    shutil.copytree(CASES / "stability_pins_known", tmp_path, dirs_exist_ok=True)
    (tmp_path / "igc10_ground2.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main(["pins"]) != 0


def test_ideal_bench_needs_no_ground_file(tmp_path, monkeypatch):
    for level in stability.LEVELS:
        write_level(tmp_path, level, ATTENUATOR)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main([]) == 0
    assert stability.main(["pins"]) != 0


def test_unknown_argument_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "stability_pins_known"))
    assert stability.main(["pin"]) != 0
