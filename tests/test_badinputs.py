# ----------------------------------------------------------------------
# test_badinputs.py  bad-pin and overdrive reductions
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from chuq import badinputs

CASES = Path(__file__).parent / "cases"
FREQ = 6e9
STEP = 1 / FREQ / 24


# ======================================================================
# Operating points
# ======================================================================

def op_values(**changes):
    values = {name: 0.0 for name in badinputs.OP_NAMES}
    values.update(vcc=1.5, vtest=1.2, rep1=1.155, rep2=1.156, i_vcc=-14e-3, i_vtest=-0.6e-3,
                  det=3.6e-3, c1_i=1.155, c2_i=1.156, c1_q=1.2, c2_q=1.328)
    values.update(changes)
    return values


def write_op(path, values):
    row = []
    for name in badinputs.OP_NAMES:
        row += [values["vcc"], values[name]]
    path.write_text(" ".join(f"{v:.10e}" for v in row) + "\n")


def test_case_figures_known_answer():
    figures = badinputs.case_figures(op_values(), 1.0 + 1.0j, 0.5j)
    assert figures["stage1_i_ma"] == pytest.approx(3.0, rel=1e-9)
    assert figures["stage2_i_ma"] == pytest.approx(4.0, rel=1e-9)
    assert figures["stage1_q_ma"] == pytest.approx(3.0 * 0.3 / 0.345, rel=1e-9)
    assert figures["stage2_q_ma"] == pytest.approx(4.0 * 0.172 / 0.344, rel=1e-9)
    assert figures["rail_mw"] == pytest.approx(21.0)
    assert figures["vtest_ma"] == pytest.approx(0.6)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(2 * math.sqrt(2)))
    assert figures["gain_q_db"] == pytest.approx(0.0, abs=1e-12)


def test_case_figures_refuse_dead_replica_and_zero_output():
    with pytest.raises(ValueError):
        badinputs.case_figures(op_values(rep1=1.5), 1.0, 1.0)
    with pytest.raises(ValueError):
        badinputs.case_figures(op_values(), 1.0, 0.0)


def test_read_op_round_trip_and_bad_files(tmp_path):
    good = tmp_path / "op.dat"
    write_op(good, op_values())
    assert badinputs.read_op(good)["c2_q"] == pytest.approx(1.328)
    with pytest.raises(FileNotFoundError):
        badinputs.read_op(tmp_path / "none.dat")
    short = tmp_path / "short.dat"
    short.write_text("1.5 1.5 1.5 1.2\n")
    with pytest.raises(ValueError):
        badinputs.read_op(short)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(good.read_text().replace("1.1550000000e+00", "nan", 1))
    with pytest.raises(ValueError):
        badinputs.read_op(garbled)


def test_pins_figures_need_every_case(tmp_path):
    for case in badinputs.CASES[:-1]:
        write_op(tmp_path / f"op_{case}.dat", op_values())
        (tmp_path / f"ac_{case}.dat").write_text("6e9 1.0 0.0 6e9 0.0 -1.0\n")
    (tmp_path / "run.log").write_text("")
    with pytest.raises(FileNotFoundError):
        badinputs.pins_figures(tmp_path)


def test_fallbacks_counted():
    assert badinputs.count_fallbacks("Note: Transient op started\nok\n") == 1
    assert badinputs.count_fallbacks("Note: Dynamic gmin stepping completed\n") == 0


# ======================================================================
# Overdrive
# ======================================================================

def drive_record(deficit_i=0.0, deficit_q=0.0, until=460e-9, angle=90.0, stop=600e-9):
    """Probe, +10 dBm drive, probe, with a gain deficit after release."""
    time = np.arange(0, stop, STEP)
    env = np.interp(time, [0, 300e-9, 301e-9, 400e-9, 401e-9, stop],
                    [0.02, 0.02, 2.0, 2.0, 0.02, 0.02])
    gain_i = np.where((time > 400e-9) & (time < until), 10 ** (-deficit_i / 20), 1.0)
    gain_q = np.where((time > 400e-9) & (time < until), 10 ** (-deficit_q / 20), 1.0)
    phase = 2 * np.pi * FREQ * time
    iout = 2.0 * gain_i * env / 2 * np.cos(phase)
    qout = 2.0 * gain_q * env / 2 * np.cos(phase - np.radians(angle))
    return time, env, iout, qout


@pytest.mark.parametrize("deficits", [(0.5, 0.0), (0.0, 0.5)])
def test_recovery_time_either_channel(deficits):
    time, env, iout, qout = drive_record(*deficits)
    figures, rows = badinputs.overdrive_figures(time, env, FREQ, iout, qout)
    assert figures["recovery_ns"] == pytest.approx(60.0, abs=0.5)
    assert figures["ref_gain_i_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert figures["ref_iq_angle_deg"] == pytest.approx(90.0, abs=1e-6)
    worst = min(figures["first_gain_i_delta_db"], figures["first_gain_q_delta_db"])
    assert worst == pytest.approx(-0.5, abs=1e-6)
    assert figures["first_amp_delta_db"] == pytest.approx(deficits[1] - deficits[0], abs=1e-6)
    assert figures["swing_i_p10dbm_vpp"] == pytest.approx(4.0, rel=1e-3)
    assert figures["max_drive_dbm"] == pytest.approx(10.0, abs=0.01)


def test_swapped_quadrature_reads_negative_angle():
    time, env, iout, qout = drive_record(angle=-90.0)
    figures, _rows = badinputs.overdrive_figures(time, env, FREQ, iout, qout)
    assert figures["ref_iq_angle_deg"] == pytest.approx(-90.0, abs=1e-6)
    assert figures["recovery_ns"] == 0.0


def test_unrecovered_record_fails():
    time, env, iout, qout = drive_record(0.5, 0.0, until=1.0)
    with pytest.raises(ValueError):
        badinputs.overdrive_figures(time, env, FREQ, iout, qout)


def test_record_without_drive_fails():
    time = np.arange(0, 400e-9, STEP)
    env = np.full(len(time), 0.02)
    with pytest.raises(ValueError):
        badinputs.overdrive_figures(time, env, FREQ, np.cos(time), np.sin(time))


# ======================================================================
# Stress peaks
# ======================================================================

def test_peaks_worst_in_both_orders():
    first = {"stage1_i_vce": 1.7, "stage2_i_vce": 1.5, "stage1_i_vcb": 0.9, "stage2_i_vcb": 1.1,
             "stage1_i_vbe_rev": 0.1, "stage2_i_vbe_rev": 0.3}
    second = {"stage1_i_vce": 1.5, "stage2_i_vce": 1.7, "stage1_i_vcb": 1.1, "stage2_i_vcb": 0.9,
              "stage1_i_vbe_rev": 0.3, "stage2_i_vbe_rev": 0.1}
    assert badinputs.worst(first, "_vce") == ("stage1_i", 1.7)
    assert badinputs.worst(second, "_vce") == ("stage2_i", 1.7)
    for peaks in (first, second):
        figures = badinputs.stress_figures(peaks, {"det_i_vgs": 0.5, "det_q_vgd": 0.9,
                                                   "follower1_vgb": 1.5, "det_i_vgb": 0.8})
        assert figures["hbt_vce_max_v"] == 1.7
        assert figures["hbt_vce_margin_v"] == pytest.approx(-0.1)
        assert figures["hbt_vcb_max_v"] == 1.1
        assert figures["hbt_vbe_rev_max_v"] == 0.3
        assert figures["mos_gate_max_v"] == 0.9
        assert figures["mos_gate_bulk_max_v"] == 1.5


def test_read_peaks_case_files():
    peaks = badinputs.read_peaks(CASES / "bad_peaks.txt")
    assert peaks["stage2_q_vce"] == pytest.approx(1.612)
    with pytest.raises(ValueError):
        badinputs.read_peaks(CASES / "bad_peaks_garbled.txt")
    with pytest.raises(FileNotFoundError):
        badinputs.read_peaks(CASES / "bad_peaks_missing.txt")


def test_soa_warnings_counted():
    log = "Instance: q.x1 |Vce|=1.61 has exceeded Vce_max=1.6\nother\n" * 3
    assert badinputs.soa_warnings(log) == 3


# ======================================================================
# Open ground pin
# ======================================================================

def write_ground_case(folder, case, vss=0.62, i_vcc=-40e-3, ret=(17e-3, 16e-3), out=(1.0, 0.5j)):
    values = (vss, i_vcc, *ret)
    (folder / f"op_{case}.dat").write_text(" ".join(f"0.0 {value:.10e}" for value in values) + "\n")
    (folder / f"ac_{case}.dat").write_text(
        " ".join(f"6e9 {complex(v).real:.10e} {complex(v).imag:.10e}" for v in out) + "\n")


def test_ground_figures_known_answer(tmp_path):
    write_ground_case(tmp_path, "grounded", vss=7e-6, i_vcc=-14e-3, ret=(4e-3, 4.1e-3))
    write_ground_case(tmp_path, "vss_open", ret=(16e-3, 17e-3), out=(0.05, 0.5j))
    figures = badinputs.ground_figures(tmp_path, 1.5)
    assert figures["grounded_rail_mw"] == pytest.approx(21.0)
    assert figures["grounded_stage2_q_ma"] == pytest.approx(4.1)
    assert figures["vss_open_vss_mv"] == pytest.approx(620.0)
    assert figures["vss_open_stage2_i_ma"] == pytest.approx(16.0)
    assert figures["vss_open_stage2_q_ma"] == pytest.approx(17.0)
    assert figures["vss_open_gain_i_db"] == pytest.approx(-20.0)
    assert figures["grounded_gain_q_db"] == pytest.approx(0.0, abs=1e-12)


def test_ground_figures_bad_files(tmp_path):
    write_ground_case(tmp_path, "grounded")
    with pytest.raises(FileNotFoundError):
        badinputs.ground_figures(tmp_path, 1.5)
    write_ground_case(tmp_path, "vss_open", out=(1.0, 0.0))
    with pytest.raises(ValueError):
        badinputs.ground_figures(tmp_path, 1.5)
    (tmp_path / "op_vss_open.dat").write_text("0.0 0.62 0.0\n")
    with pytest.raises(ValueError):
        badinputs.ground_figures(tmp_path, 1.5)
