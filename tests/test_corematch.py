# ----------------------------------------------------------------------
# test_corematch.py  input reflection of the core amplifiers
# ----------------------------------------------------------------------
import numpy as np
import pytest

from chuq import corematch

FREQ = np.linspace(4e9, 8e9, 5)


def write_pin(path, gamma):
    """Pin voltage for a 1 V source behind 50 ohm into reflection gamma."""
    volts = (1.0 + np.asarray(gamma, dtype=complex)) / 2.0
    rows = [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(FREQ, volts)]
    path.write_text("\n".join(rows) + "\n")


def write_all(folder, gammas):
    for name, gamma in gammas.items():
        write_pin(folder / f"{name}.dat", gamma)


FLAT = {"on_i": [0.1] * 5, "on_q": [0.1] * 5, "off_i": [-0.3j] * 5, "off_q": [-0.3j] * 5}


def test_known_reflection(tmp_path):
    write_all(tmp_path, FLAT | {"on_q": [0.05, 0.1, 0.15, 0.12, -0.16]})
    figures = corematch.figures(tmp_path)
    assert figures["reflection_on"] == pytest.approx(0.16, abs=1e-9)
    assert figures["reflection_on_q_freq_ghz"] == pytest.approx(8.0)
    assert figures["reflection_off"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("worse", ["off_i", "off_q"])
def test_worse_pin_in_either_order(tmp_path, worse):
    write_all(tmp_path, FLAT | {worse: [0.45 + 0.2j] * 5})
    figures = corematch.figures(tmp_path)
    assert figures["reflection_off"] == pytest.approx(abs(0.45 + 0.2j), abs=1e-9)
    assert figures["reflection_on"] == pytest.approx(0.1, abs=1e-9)


def test_phase_difference_known_answer(tmp_path):
    turned = [0.45 * np.exp(1j * np.radians(angle)) for angle in (0, 10, 30, -50, 20)]
    write_all(tmp_path, FLAT | {"off_i": [0.45] * 5, "off_q": turned})
    figures = corematch.figures(tmp_path)
    assert figures["reflection_off_phase_diff_deg"] == pytest.approx(50.0, abs=1e-9)
    assert figures["reflection_on_phase_diff_deg"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("turned", ["off_i", "off_q"])
def test_phase_difference_either_order(tmp_path, turned):
    write_all(tmp_path, FLAT | {turned: [-0.3j * np.exp(1j * np.radians(170))] * 5})
    figures = corematch.figures(tmp_path)
    assert figures["reflection_off_phase_diff_deg"] == pytest.approx(170.0, abs=1e-9)


def test_missing_and_garbled_fail(tmp_path):
    write_all(tmp_path, {name: value for name, value in FLAT.items() if name != "off_q"})
    with pytest.raises(FileNotFoundError):
        corematch.figures(tmp_path)
    write_all(tmp_path, FLAT)
    (tmp_path / "on_i.dat").write_text("4e9 0.5\n")
    with pytest.raises(ValueError):
        corematch.figures(tmp_path)


def test_main_fails_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert corematch.main() != 0
