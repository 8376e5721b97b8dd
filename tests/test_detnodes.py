# ----------------------------------------------------------------------
# test_detnodes.py  detector node capacitances of an extracted netlist
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

from chuq import detnodes

CASES = Path(__file__).parent / "cases"


def test_known_answer():
    result = detnodes.figures(CASES / "detnodes_unequal.spice")
    assert result["det_i_ff"] == pytest.approx(4.03)
    assert result["det_q_ff"] == pytest.approx(4.11)
    assert result["det_s_ff"] == pytest.approx(3.92)
    assert result["node_spread_ff"] == pytest.approx(0.19)
    assert result["opposite_coupling_ff"] == pytest.approx(0.03)


def test_worst_in_both_orders():
    first = detnodes.figures(CASES / "detnodes_unequal.spice")
    second = detnodes.figures(CASES / "detnodes_swapped.spice")
    assert first["det_i_opposite_ff"] > first["det_q_opposite_ff"]
    assert second["det_q_opposite_ff"] > second["det_i_opposite_ff"]
    assert first["opposite_coupling_ff"] == pytest.approx(second["opposite_coupling_ff"])
    assert second["node_spread_ff"] == pytest.approx(0.19)


def test_other_subcircuits_ignored():
    assert detnodes.figures(CASES / "detnodes_unequal.spice")["det_i_ff"] < 5.0


@pytest.mark.parametrize("name", ["detnodes_garbled.spice", "detnodes_no_sum.spice", "missing.spice"])
def test_bad_input_fails(name):
    with pytest.raises((ValueError, OSError)):
        detnodes.figures(CASES / name)


def test_suffixes():
    assert detnodes.value("2.5f") == pytest.approx(2.5e-15)
    assert detnodes.value("300a") == pytest.approx(3e-16)
    assert detnodes.value("1e-15") == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        detnodes.value("1.0x")
