# ----------------------------------------------------------------------
# test_layoutrules.py  command bench of the layout rules
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from chuq import layoutrules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def bench(folder, script, cell="rules_case", **changes):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, "-m", "chuq.layoutrules",
                           "--script", str(CASES / script), "--cell", cell],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


@pytest.fixture(autouse=True)
def klayout_python():
    if not os.environ.get("PYTHON_EXE"):
        pytest.fail("PYTHON_EXE is not set, so the layout rules can't be measured")


def assert_refused(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "violations" not in result.stdout


# ======================================================================
# Known answer
# ======================================================================
# Two LU.b violations and one wide-metal violation, so that the figures
# can't be confused with each other.

def test_known_case(tmp_path):
    result = bench(tmp_path, "layoutrules_case.py")
    assert result.returncode == 0, result.stderr
    figures = layoutrules.parse(result.stdout)
    assert figures["nplus_areas"] == 3
    assert figures["substrate_ties"] == 1
    assert figures["lu_b_violations"] == 2
    assert figures["metal2_violations"] == 1
    assert figures["wide_metal_violations"] == 1
    assert (tmp_path / "rules_case.gds").is_file()


def test_stale_drawing_removed(tmp_path):
    (tmp_path / "rules_case.gds").write_bytes(b"left from an earlier run")
    assert_refused(bench(tmp_path, "layoutrules_no_gds.py"))


# ======================================================================
# Runs that must fail
# ======================================================================

def test_no_gds_written(tmp_path):
    result = bench(tmp_path, "layoutrules_no_gds.py")
    assert_refused(result)
    assert "wrote no rules_case.gds" in result.stderr


def test_drawing_fails(tmp_path):
    result = bench(tmp_path, "layoutrules_broken.py")
    assert_refused(result)
    assert "nokit" in result.stderr


def test_measurement_fails(tmp_path):
    assert_refused(bench(tmp_path, "layoutrules_no_metal1.py"))


def test_wrong_cell(tmp_path):
    assert_refused(bench(tmp_path, "layoutrules_case.py", cell="chuq_core"))


def test_no_run_folder():
    result = bench(None, "layoutrules_case.py")
    assert_refused(result)
    assert "SIGNOFF_DIR" in result.stderr


def test_run_folder_missing(tmp_path):
    assert_refused(bench(tmp_path / "absent", "layoutrules_case.py"))


def test_no_klayout_python(tmp_path):
    result = bench(tmp_path, "layoutrules_case.py", PYTHON_EXE=None)
    assert_refused(result)
    assert "PYTHON_EXE" in result.stderr


# ======================================================================
# Output of rules.py
# ======================================================================

GOOD = "nplus_areas = 4\nlu_b_violations = 1\nwide_metal_violations = 0\n"


def test_parse():
    assert layoutrules.parse(GOOD) == {"nplus_areas": 4, "lu_b_violations": 1,
                                       "wide_metal_violations": 0}


@pytest.mark.parametrize("text", [
    "",
    GOOD + "metal1_violations = one\n",
    GOOD + "Traceback (most recent call last):\n",
    GOOD + "lu_b_violations = 0\n",
    GOOD.replace("wide_metal_violations = 0\n", ""),
    GOOD.replace("lu_b_violations = 1", "lu_b_violations = -1"),
])
def test_parse_refuses(text):
    with pytest.raises(layoutrules.LayoutRulesError):
        layoutrules.parse(text)
