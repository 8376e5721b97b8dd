# ----------------------------------------------------------------------
# test_flow.py  flow figures and the routed SPICE netlist
# ----------------------------------------------------------------------

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from chuq import flow

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


def load_converter():
    spec = importlib.util.spec_from_file_location("ctrl_spice", ROOT / "rtl" / "ctrl_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ======================================================================
# Timing
# ======================================================================

def test_timing_known_answer():
    figures = flow.parse_sta(case("flow_sta_slow.log"))
    assert figures["setup_ns"] == pytest.approx(0.8125)
    assert figures["hold_ns"] == pytest.approx(0.35)
    assert figures["unrouted"] == 0


def test_negative_slack_kept():
    assert flow.parse_sta(case("flow_sta_fast.log"))["hold_ns"] == pytest.approx(-0.04)


@pytest.mark.parametrize("name", [
    "flow_sta_inf.log",
    "flow_sta_garbled.log",
    "flow_sta_untimed.log",
    "flow_sta_cut.log",
])
def test_bad_timing_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_sta(case(name))


def test_script_failure_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_sta("chuq_fail CHUQ_SPEF does not name a readable file\n")


def test_worst_fast_hold():
    corners = {"slow": flow.parse_sta(case("flow_sta_slow.log")),
               "fast": flow.parse_sta(case("flow_sta_fast.log"))}
    assert flow.worst_slack(corners) == (pytest.approx(-0.04), "fast hold_ns")
    assert flow.worst_slack(dict(reversed(corners.items())))[0] == pytest.approx(-0.04)


def test_worst_slow_setup():
    slow = {"setup_ns": -0.2, "hold_ns": 0.3}
    fast = {"setup_ns": 1.1, "hold_ns": 0.1}
    assert flow.worst_slack({"slow": slow, "fast": fast}) == (-0.2, "slow setup_ns")
    assert flow.worst_slack({"fast": fast, "slow": slow}) == (-0.2, "slow setup_ns")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


# ======================================================================
# Routing
# ======================================================================

def test_drc_count():
    assert flow.parse_route(case("flow_route_metrics.json"), case("flow_route_drc.rpt")) == 3


def test_clean_route():
    assert flow.parse_route(case("flow_route_clean.json"), "") == 0


@pytest.mark.parametrize("name", ["flow_route_nometric.json", "flow_route_garbled.json"])
def test_bad_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.parse_route(case(name), "")


def test_report_disagreeing_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route(case("flow_route_clean.json"), case("flow_route_drc.rpt"))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


def test_missing_flow_fails(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    environment.pop("SIGNOFF_DIR", None)
    done = subprocess.run([sys.executable, "-m", "chuq.flow", "--out", str(tmp_path)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "slack_ns" not in done.stdout


def test_no_folder_fails():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    done = subprocess.run([sys.executable, "-m", "chuq.flow"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0


# ======================================================================
# Routed netlist to SPICE
# ======================================================================

KIT_PINS = {
    "sg13g2_buf_1": ["X", "A", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_and2_1": ["X", "A", "B", "VDD", "VSS"],
    "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"],
    "sg13g2_antennanp": ["A", "VDD", "VSS"],
    "sg13g2_fill_1": ["VDD", "VSS"],
    "sg13g2_decap_4": ["VDD", "VSS"],
}


def converted():
    converter = load_converter()
    netlist = json.loads(case("flow_ctrl.json"))
    return converter.convert(netlist, KIT_PINS, converter.spef_loads(case("flow_ctrl.spef")))


def test_spef_in_farads():
    loads = load_converter().spef_loads(case("flow_ctrl.spef"))
    assert loads["sel[0]"] == pytest.approx(2.5e-15)
    assert loads["en_sb"] == pytest.approx(3.0e-15)


def test_netlist_pins_and_loads():
    lines = converted().splitlines()
    assert ".subckt chuq_ctrl sel0 sel1 en_i en_ib en_q en_qb en_s en_sb vtest vss" in lines
    assert "X1 en_i sel0 vtest vss sg13g2_buf_1" in lines
    assert "X5 en_s sel0 sel1 vtest vss sg13g2_and2_1" in lines
    assert any(line.startswith("XCW") and " sel0 vss " in line and line.endswith("c=2.5f") for line in lines)
    assert any(line.startswith("XCW") and " sel1 vss " in line and line.endswith("c=1.25f") for line in lines)


def test_physical_cells_kept_on_rails():
    lines = converted().splitlines()
    assert "X7 vtest vss sg13g2_fill_1" in lines
    assert "X8 vtest vss sg13g2_decap_4" in lines
    assert "X9 sel0 vtest vss sg13g2_antennanp" in lines


def test_missing_load_fails():
    converter = load_converter()
    netlist = json.loads(case("flow_ctrl.json"))
    with pytest.raises(ValueError):
        converter.convert(netlist, KIT_PINS, converter.spef_loads(case("flow_ctrl_missing.spef")))


def test_spef_without_unit_fails():
    with pytest.raises(ValueError):
        load_converter().spef_loads(case("flow_ctrl.spef").replace("*C_UNIT 1 FF", ""))
