# ----------------------------------------------------------------------
# test_logic.py  select decoder bench runner
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from chuq import logic

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


# ======================================================================
# Bench output
# ======================================================================

def test_clean_run():
    assert logic.parse_bench(case("logic_pass.txt")) == (210, 0)


def test_failures_counted():
    assert logic.parse_bench(case("logic_fail.txt")) == (210, 2)


def test_expected_checks():
    assert logic.EXPECTED_CHECKS == 210


@pytest.mark.parametrize("name", [
    "logic_garbled.txt",
    "logic_short.txt",
    "logic_unfinished.txt",
    "logic_miscount.txt",
])
def test_bad_output_fails(name):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(case(name))


def test_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_bench("")


# ======================================================================
# Cell models
# ======================================================================

def test_specify_dropped():
    text, count = logic.strip_specify(case("logic_cells.v"))
    assert count == 1
    assert "ifnone" not in text
    assert "not (Y, A);" in text


def test_models_without_cells_fail():
    with pytest.raises(logic.LogicError):
        logic.strip_specify("`timescale 1ns/10ps\n")


def test_unmatched_specify_fails():
    with pytest.raises(logic.LogicError):
        logic.strip_specify(case("logic_cells.v").replace("endspecify", ""))


# ======================================================================
# Icarus runs
# ======================================================================

icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


@icarus
def test_rtl_passes(tmp_path):
    assert logic.simulate("rtl", [logic.BENCH, logic.RTL], tmp_path) == (210, 0)


@icarus
def test_swapped_codes_fail(tmp_path):
    swapped = tmp_path / "chuq_ctrl.sv"
    text = logic.RTL.read_text()
    text = text.replace("(sel == 2'b01)", "(sel == 2'bzz)")
    text = text.replace("(sel == 2'b11)", "(sel == 2'b01)")
    text = text.replace("(sel == 2'bzz)", "(sel == 2'b11)")
    assert text != logic.RTL.read_text()
    swapped.write_text(text)
    checks, failures = logic.simulate("rtl", [logic.BENCH, swapped], tmp_path)
    assert checks == 210
    assert failures > 0


@icarus
def test_compile_error_fails(tmp_path):
    broken = tmp_path / "chuq_ctrl.sv"
    broken.write_text(logic.RTL.read_text().replace("endmodule", ""))
    with pytest.raises(logic.LogicError):
        logic.simulate("rtl", [logic.BENCH, broken], tmp_path)


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "chuq.logic", "--netlist", str(CASES / "logic_cells.v")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
