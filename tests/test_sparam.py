# ----------------------------------------------------------------------
# test_sparam.py  tests of the S-parameter reduction
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from chuq import sparam


def write_run(path, freq, volts):
    rows = []
    for point, f in enumerate(freq):
        words = []
        for value in volts[point]:
            words += [f"{f:.9e}", f"{value.real:.12e}", f"{value.imag:.12e}"]
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")


def series_resistor_runs(resistance):
    """Port voltages of a series resistor between two 50-ohm ports."""
    current = 1.0 / (2 * sparam.Z0 + resistance)
    near, far = 1.0 - sparam.Z0 * current, sparam.Z0 * current
    return [np.array([[near, far]], dtype=complex), np.array([[far, near]], dtype=complex)]


# ======================================================================
# Reading wrdata files
# ======================================================================

def test_read_wrdata_known_values(tmp_path):
    path = tmp_path / "port1.dat"
    freq = np.array([4e9, 6e9])
    volts = np.array([[0.5 + 0.25j, -0.125j], [1.0, 0.75 - 0.5j]])
    write_run(path, freq, volts)
    read_freq, read_volts = sparam.read_wrdata(path, 2)
    assert np.allclose(read_freq, freq)
    assert np.allclose(read_volts, volts)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        sparam.read_wrdata(tmp_path / "port1.dat", 2)


@pytest.mark.parametrize("text", [
    "4e9 0.5 0.1 4e9 0.2 x\n",
    "4e9 0.5 0.1 4e9 0.2\n",
    "4e9 0.5 nan 4e9 0.2 0.1\n",
    "4e9 0.5 0.1 5e9 0.2 0.1\n",
    "6e9 0.5 0.1 6e9 0.2 0.1\n4e9 0.5 0.1 4e9 0.2 0.1\n",
    "\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "port1.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        sparam.read_wrdata(path, 2)


def test_read_ports_series_resistor(tmp_path):
    freq = np.array([5e9])
    for port, run in enumerate(series_resistor_runs(50.0), 1):
        write_run(tmp_path / f"port{port}.dat", freq, run)
    _freq, s = sparam.read_ports(tmp_path, 2)
    assert s[0, 0, 0] == pytest.approx(1 / 3)
    assert s[0, 1, 0] == pytest.approx(2 / 3)
    assert s[0, 0, 1] == pytest.approx(2 / 3)


def test_read_ports_missing_run(tmp_path):
    write_run(tmp_path / "port1.dat", [5e9], series_resistor_runs(50.0)[0])
    with pytest.raises(FileNotFoundError):
        sparam.read_ports(tmp_path, 2)


def test_read_ports_other_scale(tmp_path):
    first, second = series_resistor_runs(50.0)
    write_run(tmp_path / "port1.dat", [5e9], first)
    write_run(tmp_path / "port2.dat", [6e9], second)
    with pytest.raises(ValueError):
        sparam.read_ports(tmp_path, 2)


def test_s_matrix_wrong_shape():
    with pytest.raises(ValueError):
        sparam.s_matrix([np.zeros((3, 2)), np.zeros((3, 3))])
    with pytest.raises(ValueError):
        sparam.s_matrix([])


def test_network_reference_impedance():
    network = sparam.network(np.array([4e9, 8e9]), np.zeros((2, 2, 2)))
    assert np.allclose(network.z0, 50.0)


# ======================================================================
# Figures
# ======================================================================

def test_phase_imbalance_signed():
    lead = np.exp(1j * math.radians(93.0))
    lag = np.exp(1j * math.radians(-93.0))
    assert sparam.phase_imbalance_deg(lead, 1.0) == pytest.approx(3.0)
    assert sparam.phase_imbalance_deg(lag, 1.0) == pytest.approx(183.0)
    assert sparam.phase_imbalance_deg(1.0, np.exp(1j * math.radians(90.0))) == pytest.approx(180.0)


def test_phase_imbalance_worst_both_orders():
    angles = np.radians([92.0, 85.0])
    s21 = np.exp(1j * angles)
    assert sparam.phase_imbalance_deg(s21, np.ones(2)) == pytest.approx(5.0)
    assert sparam.phase_imbalance_deg(s21[::-1], np.ones(2)) == pytest.approx(5.0)


def test_amp_imbalance_both_orders():
    s21, s31 = np.array([1.0, 0.5]), np.array([1.0, 1.0])
    assert sparam.amp_imbalance_db(s21, s31) == pytest.approx(6.0206, abs=1e-4)
    assert sparam.amp_imbalance_db(s31, s21) == pytest.approx(6.0206, abs=1e-4)
    assert sparam.amp_imbalance_db(s21[::-1], s31) == pytest.approx(6.0206, abs=1e-4)


def test_gain_picks_weaker_output():
    strong, weak = np.array([0.7, 0.6]), np.array([0.5, 0.65])
    assert sparam.gain_db(strong, weak) == pytest.approx(20 * math.log10(0.5))
    assert sparam.gain_db(weak, strong) == pytest.approx(20 * math.log10(0.5))


def test_return_loss_and_isolation_worst():
    s11 = np.array([0.1, 0.2])
    assert sparam.return_loss_db(s11) == pytest.approx(13.979, abs=1e-3)
    assert sparam.return_loss_db(s11[::-1]) == pytest.approx(13.979, abs=1e-3)
    assert sparam.reverse_isolation_db(np.array([0.01]), np.array([0.1])) == pytest.approx(20.0)
    assert sparam.reverse_isolation_db(np.array([0.1]), np.array([0.01])) == pytest.approx(20.0)


def test_front_end_figures_known():
    s = np.zeros((1, 3, 3), dtype=complex)
    s[0, 1, 0] = 4.0 * np.exp(1j * math.radians(90.0))
    s[0, 2, 0] = 2.0
    s[0, 0, 0] = 0.1
    s[0, 0, 1] = s[0, 0, 2] = 0.01
    figures = sparam.front_end_figures(s)
    assert figures["gain_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["amp_imbalance_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["phase_imbalance_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["input_rl_db"] == pytest.approx(20.0)
    assert figures["reverse_isolation_db"] == pytest.approx(40.0)
    with pytest.raises(ValueError):
        sparam.front_end_figures(np.zeros((1, 2, 2)))


def test_mu_known_values():
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 0, 1], s[:, 1, 0] = 0.1, 2.0
    s[1, 0, 0] = 0.5
    mu = sparam.mu_edwards_sinsky(s)
    assert mu[0] == pytest.approx(5.0)
    assert mu[1] == pytest.approx(2.5)
    with pytest.raises(ValueError):
        sparam.mu_edwards_sinsky(np.zeros((1, 3, 3)))


def test_print_figures_rejects_nan(capsys):
    sparam.print_figures({"gain_db": 6.5})
    assert capsys.readouterr().out == "gain_db = 6.5\n"
    with pytest.raises(ValueError):
        sparam.print_figures({"gain_db": float("nan")})
