# ----------------------------------------------------------------------
# test_post.py  bench reductions of the front end
# ----------------------------------------------------------------------
import numpy as np
import pytest

from chuq import post, sparam


def write_ac(path, freq, *volts):
    rows = []
    for index, f in enumerate(np.atleast_1d(freq)):
        row = []
        for vector in volts:
            value = np.atleast_1d(vector)[index]
            row += [f, value.real, value.imag]
        rows.append(" ".join(f"{x:.12e}" for x in row))
    path.write_text("\n".join(rows) + "\n")


# ======================================================================
# Gain control
# ======================================================================

def test_gain_control_takes_the_weaker_output(tmp_path):
    # I: 10 dB to 0 dB, Q: 9 dB to 0.5 dB, so the range is 8.5 dB
    write_ac(tmp_path / "gc100.dat", 6e9, 0.5 * 10 ** (10 / 20), 0.5 * 10 ** (9 / 20))
    write_ac(tmp_path / "gc10.dat", 6e9, 0.5, 0.5 * 10 ** (0.5 / 20))
    figures = post.gain_control(tmp_path)
    assert figures["range_db"] == pytest.approx(8.5, abs=1e-6)
    assert figures["gain_max_db"] == pytest.approx(9.0, abs=1e-6)


def test_gain_control_either_channel_worse(tmp_path):
    write_ac(tmp_path / "gc100.dat", 6e9, 0.5 * 10 ** (9 / 20), 0.5 * 10 ** (10 / 20))
    write_ac(tmp_path / "gc10.dat", 6e9, 0.5 * 10 ** (0.5 / 20), 0.5)
    assert post.gain_control(tmp_path)["range_db"] == pytest.approx(8.5, abs=1e-6)


def test_gain_control_sign(tmp_path):
    write_ac(tmp_path / "gc100.dat", 6e9, 0.5, 0.5)
    write_ac(tmp_path / "gc10.dat", 6e9, 1.0, 1.0)
    assert post.gain_control(tmp_path)["range_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_gain_control_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.gain_control(tmp_path)
    (tmp_path / "gc100.dat").write_text("6e9 0.1\n")
    write_ac(tmp_path / "gc10.dat", 6e9, 0.5, 0.5)
    with pytest.raises(ValueError):
        post.gain_control(tmp_path)


# ======================================================================
# Noise figure
# ======================================================================

def write_noise(path, density):
    path.write_text(f"6.0e9 {density:.12e}\n")


def test_noise_figure_known_answer(tmp_path):
    # At 290 K the simulated factor is the figure itself.
    source = np.sqrt(4 * post.BOLTZMANN * 290.0 * 50)
    write_noise(tmp_path / "noise_iout.dat", source * np.sqrt(2))          # 3.01 dB
    write_noise(tmp_path / "noise_qout.dat", source * np.sqrt(10 ** 0.6))  # 6 dB
    figures = post.noise_figure(tmp_path, 290.0 - 273.15)
    assert figures["nf_iout_db"] == pytest.approx(3.0103, abs=1e-3)
    assert figures["nf_db"] == pytest.approx(6.0, abs=1e-3)


def test_noise_figure_referred_to_290_kelvin(tmp_path):
    # F_sim 2 at 300.15 K: F = 1 + 300.15 / 290 = 2.0350, 3.0856 dB.
    # F_sim 2 at 253.15 K: F = 1 + 253.15 / 290 = 1.8729, 2.7253 dB.
    for temp_c, expected in ((27.0, 3.0856), (-20.0, 2.7253)):
        source = np.sqrt(4 * post.BOLTZMANN * (temp_c + 273.15) * 50)
        write_noise(tmp_path / "noise_iout.dat", source * np.sqrt(2))
        write_noise(tmp_path / "noise_qout.dat", source * np.sqrt(2))
        assert post.noise_figure(tmp_path, temp_c)["nf_db"] == pytest.approx(expected, abs=1e-3)


def test_noise_figure_worse_output_in_both_orders(tmp_path):
    source = np.sqrt(4 * post.BOLTZMANN * 290.0 * 50)
    for first, second in ((2.0, np.sqrt(2)), (np.sqrt(2), 2.0)):
        write_noise(tmp_path / "noise_iout.dat", source * first)
        write_noise(tmp_path / "noise_qout.dat", source * second)
        assert post.noise_figure(tmp_path, 290.0 - 273.15)["nf_db"] == pytest.approx(6.0206, abs=1e-3)


def test_noise_figure_refuses_missing_and_zero(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.noise_figure(tmp_path, 27.0)
    write_noise(tmp_path / "noise_iout.dat", 0.0)
    write_noise(tmp_path / "noise_qout.dat", 1e-9)
    with pytest.raises(ValueError):
        post.noise_figure(tmp_path, 27.0)


# ======================================================================
# Function
# ======================================================================

def write_tran(path, degrees_q, gain_q=1.0):
    time = np.arange(0, 40e-9, 1 / 6e9 / 40)
    i_out = 0.1 * np.cos(2 * np.pi * 6e9 * time)
    q_out = 0.1 * gain_q * np.cos(2 * np.pi * 6e9 * time + np.radians(degrees_q))
    path.write_text("\n".join(f"{t:.12e} {i:.9e} {t:.12e} {q:.9e}" for t, i, q in zip(time, i_out, q_out)) + "\n")


def test_function_known_rejection(tmp_path):
    write_tran(tmp_path / "tran.dat", -95, 10 ** (-1 / 20))
    figures = post.function(tmp_path)
    assert figures["irr_db"] == pytest.approx(22.83, abs=0.01)
    assert figures["iq_angle_deg"] == pytest.approx(95.0, abs=1e-3)


def test_function_swapped_quadrature_fails(tmp_path):
    write_tran(tmp_path / "tran.dat", +95, 10 ** (-1 / 20))
    assert post.function(tmp_path)["irr_db"] == pytest.approx(-22.83, abs=0.01)


def test_function_garbled(tmp_path):
    (tmp_path / "tran.dat").write_text("0 1 0\n1e-12 x 1e-12\n")
    with pytest.raises(ValueError):
        post.function(tmp_path)


# ======================================================================
# Front end
# ======================================================================

def test_front_end_reads_three_runs(tmp_path):
    freq = np.array([4e9, 6e9, 8e9])
    gain = 10 ** (6 / 20)
    # run 1: RFIN matched to -20 dB, IOUT leading QOUT by 90 degrees
    write_ac(tmp_path / "port1.dat", freq, np.full(3, 0.55), np.full(3, gain / 2), np.full(3, -1j * gain / 2 * 0.9))
    write_ac(tmp_path / "port2.dat", freq, np.full(3, 0.001), np.full(3, 0.5), np.zeros(3))
    write_ac(tmp_path / "port3.dat", freq, np.full(3, 0.002), np.zeros(3), np.full(3, 0.5))
    figures = post.front_end(tmp_path)
    assert figures["gain_db"] == pytest.approx(6 + 20 * np.log10(0.9), abs=1e-6)
    assert figures["amp_imbalance_db"] == pytest.approx(-20 * np.log10(0.9), abs=1e-6)
    assert figures["phase_imbalance_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["input_rl_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["reverse_isolation_db"] == pytest.approx(-20 * np.log10(0.004), abs=1e-6)
    assert (tmp_path / "chuq.s3p").is_file()
