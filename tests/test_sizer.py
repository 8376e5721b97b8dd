# ----------------------------------------------------------------------
# test_sizer.py  tests of the hybrid element sizer
# ----------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from chuq import sizer, sparam


def ideal_matrix():
    """Equation (16) of the hybrid paper, ports 1 input, 2 and 3 outputs, 4 isolated."""
    s = np.array([[0, 1j, 1, 0], [1j, 0, 0, 1], [1, 0, 0, 1j], [0, 1, 1j, 0]])
    return (-1j * math.sqrt(2) / 2 * s)[None]


# ======================================================================
# Equations (17) to (20)
# ======================================================================

def test_values_at_centre():
    values = sizer.sized_values()
    assert values["L1"] == pytest.approx(4.852e-9, rel=1e-3)
    assert values["C2"] == pytest.approx(0.1665e-12, rel=1e-3)
    assert values["CH"] == pytest.approx(1.372e-12, rel=1e-3)
    assert values["LL"] == pytest.approx(1.005e-9, rel=1e-3)
    assert max(sizer.value_errors_pct(values).values()) < sizer.VALUE_LIMIT_PCT


def test_alpha_scales_ring_only():
    base, narrow = sizer.ring_values(5.6e9), sizer.ring_values(5.6e9, alpha=0.8)
    assert narrow["L2"] == pytest.approx(0.8 * base["L2"])
    assert narrow["C1"] == pytest.approx(base["C1"] / 0.8)
    assert narrow["C1"] == pytest.approx(0.71e-12, rel=0.01)


def test_value_error_worst_both_orders():
    published = {"A": 1.0, "B": 2.0}
    assert max(sizer.value_errors_pct({"A": 1.1, "B": 2.0}, published).values()) == pytest.approx(10.0)
    assert max(sizer.value_errors_pct({"A": 1.0, "B": 2.2}, published).values()) == pytest.approx(10.0)


def test_value_error_missing():
    values = sizer.sized_values()
    del values["LH"]
    with pytest.raises(KeyError):
        sizer.value_errors_pct(values)


# ======================================================================
# Nodal solver
# ======================================================================

def test_solver_series_resistor():
    s = sizer.s_parameters([("R", "R1", "p1", "p2", 50.0)], [5e9], ["p1", "p2"])
    assert s[0, 0, 0] == pytest.approx(1 / 3)
    assert s[0, 1, 0] == pytest.approx(2 / 3)


def test_solver_inductor_q():
    inductance = 1e-9
    s = sizer.s_parameters([("L", "L1", "p1", "p2", inductance)], [6e9], ["p1", "p2"], q_inductor=12)
    impedance = 2 * 50.0 / s[0, 1, 0] - 2 * 50.0
    assert impedance.imag == pytest.approx(2 * math.pi * 6e9 * inductance, rel=1e-9)
    assert impedance.real == pytest.approx(impedance.imag / 12, rel=1e-9)


def test_solver_unknown_port():
    with pytest.raises(ValueError):
        sizer.s_parameters([("R", "R1", "p1", "0", 50.0)], [5e9], ["p2"])


def test_published_hybrid_is_exact_at_centre():
    elements = sizer.hybrid_elements(sizer.ring_values(5.6e9), sizer.phase_values(5.6e9))
    s = sizer.s_parameters(elements, [5.6e9], list(sizer.IDEAL_PORTS))
    figures = sizer.ideal_figures(s)
    assert figures["ideal_amplitude_error_db"] < 1e-9
    assert figures["ideal_phase_error_deg"] < 1e-9
    assert figures["ideal_match_db"] < -150


def test_unit_kind_rejected():
    with pytest.raises(ValueError):
        sizer.hybrid_elements(sizer.ring_values(5.6e9), sizer.phase_values(5.6e9), units={"p2": "X"})


# ======================================================================
# Ideal figures
# ======================================================================

def test_ideal_figures_of_equation_16():
    figures = sizer.ideal_figures(ideal_matrix())
    assert figures["ideal_amplitude_error_db"] == pytest.approx(0.0, abs=1e-12)
    assert figures["ideal_phase_error_deg"] == pytest.approx(0.0, abs=1e-9)


def test_ideal_amplitude_worst_both_orders():
    for output in (1, 2):
        s = ideal_matrix().copy()
        s[0, output, 0] *= 0.5
        assert sizer.ideal_figures(s)["ideal_amplitude_error_db"] == pytest.approx(6.0206, abs=1e-4)


def test_ideal_phase_sign():
    s = ideal_matrix().copy()
    s[0, 1, 0], s[0, 2, 0] = s[0, 2, 0], s[0, 1, 0]
    assert sizer.ideal_figures(s)["ideal_phase_error_deg"] == pytest.approx(180.0)


def test_ideal_match_worst_both_orders():
    for reflected in ((0, 0), (3, 0)):
        s = ideal_matrix().copy()
        s[(0,) + reflected] = 0.01
        assert sizer.ideal_figures(s)["ideal_match_db"] == pytest.approx(-40.0)


def test_ideal_figures_wrong_shape():
    with pytest.raises(ValueError):
        sizer.ideal_figures(np.zeros((1, 3, 3)))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ideal_in_ngspice(tmp_path):
    figures = sizer.ideal_figures(sizer.ideal_s_matrix(tmp_path))
    assert figures["ideal_amplitude_error_db"] < 0.01
    assert figures["ideal_phase_error_deg"] < 0.1
    assert figures["ideal_match_db"] < -60


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_error_raises(tmp_path):
    with pytest.raises(RuntimeError):
        sizer.run_ngspice("* broken\nR1 a\n.ac lin 1 1e9 1e9\n.end\n", tmp_path, "broken.sp")


# ======================================================================
# Plate loads
# ======================================================================

def test_plate_of_ch_by_hand():
    # CH of the first cut, 33.14 um square. The Metal5 plate is 0.6 um
    # larger on each side, 34.34 um square:
    #   area  34.34 x 34.34 = 1179.24 um2 x 7.136 aF  = 8.415 fF
    #   edge  4 x 34.34     =  137.36 um  x 27.527 aF = 3.781 fF
    #   total                                           12.196 fF
    assert sizer.cmim_plate(33.14, 33.14) == pytest.approx(12.196e-15, rel=1e-4)


def test_plate_of_rectangle():
    # 10 x 40 um MIM, 11.2 x 41.2 um plate: 3.293 fF of area, 2.885 fF of edge
    assert sizer.cmim_plate(10.0, 40.0) == pytest.approx(6.178e-15, rel=1e-3)
    assert sizer.cmim_plate(40.0, 10.0) == pytest.approx(sizer.cmim_plate(10.0, 40.0))


@pytest.mark.parametrize("width, length", [(0.0, 10.0), (10.0, -1.0)])
def test_plate_of_no_metal(width, length):
    with pytest.raises(ValueError):
        sizer.cmim_plate(width, length)


def test_plate_lands_on_second_pin():
    elements = [("C", "Cs", "a", "b", 1.6247e-12), ("C", "Cg", "a", "0", 1.6247e-12),
                ("L", "L1", "b", "0", 1e-9)]
    loads = sizer.plate_loads(elements)
    assert [(name, a, b) for _kind, name, a, b, _value in loads] == [("CpCs", "b", "0")]
    assert loads[0][4] == pytest.approx(sizer.cmim_plate(32.86, 32.86))


def test_production_plates_on_q_path():
    elements = sizer.production_elements(0.88, 5.68, 4.73, 4.80)
    plates = {a: value for kind, name, a, _b, value in elements if name.startswith("Cp")}
    assert set(plates) == {"m4", "p1", "tp3", "p3"}
    assert plates["p3"] == pytest.approx(12.03e-15, rel=1e-3)


def test_plates_delay_q():
    params = (0.88, 5.68, 4.73, 4.80)
    angles = []
    for plates in (False, True):
        elements = sizer.production_elements(*params, plates=plates)
        s = sizer.s_parameters(elements, [6e9], ["p1", "p2", "p3"], q_inductor=sizer.Q_INDUCTOR)
        angles.append(sparam.quadrature_angle_deg(s[0, 1, 0], s[0, 2, 0]))
    assert angles[1] - angles[0] == pytest.approx(1.14, abs=0.3)


def test_output_run():
    # 100 x 3 um of TopMetal2: 300 um2 x 3.233 aF + 206 um x 31.175 aF
    assert sizer.output_run() == pytest.approx(7.392e-15, rel=1e-3)


# ======================================================================
# Production helpers
# ======================================================================

def test_cmim_side():
    assert sizer.cmim_side_um(151.6e-15) == pytest.approx(10.0)


def test_loaded_outputs_without_reflection():
    s = ideal_matrix()[:, :3, :3]
    wave_i, wave_q = sizer.loaded_outputs(s, 0.0)
    assert wave_i[0] == pytest.approx(s[0, 1, 0])
    assert wave_q[0] == pytest.approx(s[0, 2, 0])


def test_loaded_outputs_single_reflection():
    s = np.zeros((1, 3, 3), dtype=complex)
    s[0, 1, 0], s[0, 1, 1] = 0.5, 0.5
    wave_i, _wave_q = sizer.loaded_outputs(s, 0.5)
    assert wave_i[0] == pytest.approx(0.5 / (1 - 0.25))


def test_corner_figures_target():
    s = np.zeros((1, 3, 3), dtype=complex)
    s[0, 1, 0] = np.exp(1j * math.radians(90.4)) / math.sqrt(2)
    s[0, 2, 0] = 1 / math.sqrt(2)
    row = sizer.corner_figures(s)
    assert row["phase"] == pytest.approx(0.0, abs=1e-9)
    assert row["loss"] == pytest.approx(3.0103, abs=1e-4)
