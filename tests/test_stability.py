# ----------------------------------------------------------------------
# test_stability.py  tests of the stability bench reduction
# ----------------------------------------------------------------------

import numpy as np
import pytest

from chuq import stability

FREQ = np.array([1e7, 1e9, 1e10, 1e11])


# ======================================================================
# Helpers
# ======================================================================

def write_level(folder, level, s):
    """Port files of a two-port with S-parameters s (2 x 2, every frequency)."""
    for port in (1, 2):
        # In run k, V_j = (S_jk + delta_jk) / 2 for a 1 V source behind 50 ohm.
        volts = [(s[j][port - 1] + (1.0 if j == port - 1 else 0.0)) / 2.0 for j in (0, 1)]
        rows = []
        for freq in FREQ:
            words = []
            for value in volts:
                words += [f"{freq:.10e}", f"{value.real:.10e}", f"{value.imag:.10e}"]
            rows.append(" ".join(words))
        (folder / f"{level}_port{port}.dat").write_text("\n".join(rows) + "\n")


ATTENUATOR = [[0.0, 0.5], [0.5, 0.0]]        # matched 6 dB pad, mu = 4
UNSTABLE = [[0.9, 0.2], [3.0, 0.5]]          # mu below 1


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
    assert stability.main() != 0


def test_main_fails_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stability.main() != 0
