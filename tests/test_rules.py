# ----------------------------------------------------------------------
# test_rules.py  LU.b and wide-metal spacing on drawn test layouts
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases"

LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\d+)$")
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]


def klayout_python():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set, so the layout rules can't be measured")
    return path


def run_rules(*arguments, python=None):
    return subprocess.run([python or klayout_python(), str(RULES), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def figures(*arguments):
    result = run_rules(*arguments)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed line: {line!r}"
        values[match.group(1)] = int(match.group(2))
    return values


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    for script in ("lu_b_cases.py", "wide_metal_cases.py"):
        subprocess.run([klayout_python(), str(CASES / script), str(folder)],
                       check=True, capture_output=True, text=True, timeout=60)
    return folder


def violations_by_layer(values):
    return {name: values[f"{name}_violations"] for name in METALS}


# ======================================================================
# Layout that holds
# ======================================================================

def test_holds_every_bound_met_exactly(drawn):
    values = figures(drawn / "holds.gds", "holds")
    assert values["nplus_areas"] == 1
    assert values["substrate_ties"] == 1
    assert values["lu_b_violations"] == 0
    # the tie's Metal1 pad, which carries the vss pin, is one more shape and wide line
    for name in METALS[:5]:
        extra = 1 if name == "metal1" else 0
        assert values[f"{name}_shapes"] == 12 + extra
        assert values[f"{name}_wide_lines"] == 5 + extra
    assert values["topmetal2_shapes"] == 6
    assert values["topmetal2_wide_lines"] == 2
    assert violations_by_layer(values) == dict.fromkeys(METALS, 0)
    assert values["wide_metal_violations"] == 0


def test_default_top_cell(drawn):
    assert figures(drawn / "holds.gds") == figures(drawn / "holds.gds", "holds")


# ======================================================================
# LU.b
# ======================================================================
# case: (N+ areas, substrate ties, violations, floating ties)

LU_B = {
    "lu_near":          (1, 1, 0, 0),
    "lu_far":           (1, 1, 1, 0),
    "lu_far_left":      (2, 1, 1, 0),
    "lu_far_right":     (2, 1, 1, 0),
    "lu_near_diagonal": (1, 1, 0, 0),
    "lu_far_diagonal":  (1, 1, 1, 0),
    "lu_tie_in_nwell":  (1, 0, 1, 0),
    "lu_not_nplus":     (1, 2, 0, 1),
    "lu_floating_row":  (1, 2, 1, 1),
    "lu_joined_row":    (1, 2, 0, 0),
}


@pytest.mark.parametrize("case", LU_B)
def test_lu_b(drawn, case):
    values = figures(drawn / f"{case}.gds")
    measured = (values["nplus_areas"], values["substrate_ties"], values["lu_b_violations"],
                values["floating_ties"])
    assert measured == LU_B[case]
    assert values["wide_metal_violations"] == 0


# ======================================================================
# Wide-metal spacing
# ======================================================================
# "wide" cases hold the first class on Metal1 to Metal5 and TopMetal2,
# "ten" cases the 10 um class on Metal1 to Metal5

BROKEN_WIDE = dict.fromkeys(METALS, 1)
BROKEN_TEN = dict(dict.fromkeys(METALS[:5], 1), topmetal2=0)
CLEAN = dict.fromkeys(METALS, 0)

WIDE_METAL = {
    "wide_broken":              BROKEN_WIDE,
    "wide_gap_over":            CLEAN,
    "wide_width_under":         CLEAN,
    "wide_run_under":           CLEAN,
    "wide_wide_right":          BROKEN_WIDE,
    "wide_wide_right_gap_over": CLEAN,
    "wide_both_wide":           BROKEN_WIDE,
    "ten_broken":               BROKEN_TEN,
    "ten_gap_over":             CLEAN,
    "ten_width_under":          CLEAN,
    "ten_run_under":            CLEAN,
    "ten_wide_right":           BROKEN_TEN,
    "ten_wide_right_gap_over":  CLEAN,
    "ten_both_wide":            BROKEN_TEN,
}


@pytest.mark.parametrize("case", WIDE_METAL)
def test_wide_metal(drawn, case):
    values = figures(drawn / f"{case}.gds")
    expected = WIDE_METAL[case]
    assert violations_by_layer(values) == expected
    assert values["wide_metal_violations"] == sum(expected.values())

    drawn_layers = METALS if case.startswith("wide_") else METALS[:5]
    for name in drawn_layers:
        assert values[f"{name}_shapes"] == 2
    assert values["lu_b_violations"] == 0


# ======================================================================
# Inputs that can't be measured
# ======================================================================

def assert_refused(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "violations" not in result.stdout


def test_missing_file(tmp_path):
    assert_refused(run_rules(tmp_path / "absent.gds"))


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20])
def test_garbled_file(tmp_path, content):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    assert_refused(run_rules(garbled))


def test_missing_top_cell(drawn):
    assert_refused(run_rules(drawn / "holds.gds", "chuq_core"))


def test_two_top_cells_need_a_name(drawn):
    assert_refused(run_rules(drawn / "two_tops.gds"))
    assert figures(drawn / "two_tops.gds", "two_tops")["lu_b_violations"] == 0


@pytest.mark.parametrize("case", ["no_activ", "no_metal1"])
def test_missing_layer(drawn, case):
    assert_refused(run_rules(drawn / f"{case}.gds"))


def test_needs_klayout_python(drawn):
    result = run_rules(drawn / "holds.gds", python=sys.executable)
    assert_refused(result)
    assert "PYTHON_EXE" in result.stderr


# ======================================================================
# Strict mode, as make check runs it
# ======================================================================

@pytest.mark.parametrize("case, code", [("holds", 0), ("lu_far", 3), ("wide_broken", 3)])
def test_strict(drawn, case, code):
    result = run_rules("--strict", drawn / f"{case}.gds")
    assert result.returncode == code, result.stderr
