# ----------------------------------------------------------------------
# test_pins.py  front-end figures behind pin impedances
# ----------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from chuq import pins

CASES = Path(__file__).parent / "cases"


def test_known_answer():
    result = pins.figures(CASES / "pins_known")
    assert result["gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert result["amp_imbalance_db"] == pytest.approx(6.0206, abs=1e-3)
    assert result["phase_imbalance_deg"] == pytest.approx(10.0, abs=1e-6)
    assert result["input_rl_db"] == pytest.approx(13.9794, abs=1e-3)
    assert result["ground_current_ma"] == pytest.approx(10.0)
    assert result["off_input_rl_db"] == pytest.approx(10.4576, abs=1e-3)
    assert result["off_ground_current_ma"] == pytest.approx(5.0)
    assert result["vcc_band_ohm"] == pytest.approx(0.8)
    assert result["vcc_peak_ohm"] == pytest.approx(10.0)
    assert result["vcc_peak_mhz"] == pytest.approx(1000.0)


def test_worst_in_both_orders():
    first = pins.figures(CASES / "pins_known")
    second = pins.figures(CASES / "pins_swapped")
    for name in ("gain_db", "amp_imbalance_db", "phase_imbalance_deg", "input_rl_db", "vcc_band_ohm"):
        assert second[name] == pytest.approx(first[name], abs=1e-6)


def test_shorted_ground_refused():
    with pytest.raises(ValueError, match="shorted"):
        pins.figures(CASES / "pins_shorted")


def test_garbled_fails():
    with pytest.raises(ValueError):
        pins.figures(CASES / "pins_garbled")


def test_missing_fails(tmp_path):
    shutil.copy(CASES / "pins_known" / "pins_on.dat", tmp_path)
    with pytest.raises(FileNotFoundError):
        pins.figures(tmp_path)


def test_unequal_scales_fail(tmp_path):
    shutil.copy(CASES / "pins_known" / "pins_on.dat", tmp_path)
    lines = (CASES / "pins_known" / "pins_off.dat").read_text().splitlines()
    (tmp_path / "pins_off.dat").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(ValueError):
        pins.figures(tmp_path)


def test_garbled_supply_fails(tmp_path):
    for name in ("pins_on.dat", "pins_off.dat"):
        shutil.copy(CASES / "pins_known" / name, tmp_path)
    shutil.copy(CASES / "pins_garbled" / "pins_vcc.dat", tmp_path)
    with pytest.raises(ValueError):
        pins.figures(tmp_path)


def test_supply_out_of_band_fails(tmp_path):
    (tmp_path / "pins_vcc.dat").write_text("1.0e9 10.0 0.0\n2.0e9 5.0 0.0\n")
    with pytest.raises(ValueError, match="4 to 8 GHz"):
        pins.read_supply(tmp_path / "pins_vcc.dat")
