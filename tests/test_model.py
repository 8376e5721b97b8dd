# ----------------------------------------------------------------------
# test_model.py  tests of the channel model
# ----------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from chuq import model, sparam

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FREQ = np.array([4e9, 6e9, 8e9])


def ideal_hybrid(points=len(FREQ)):
    """Ideal quadrature hybrid with its isolated port matched: rfin, I (leads), Q."""
    s = np.zeros((points, 3, 3), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 1 / math.sqrt(2)
    s[:, 2, 0] = s[:, 0, 2] = -1j / math.sqrt(2)
    return s


def ideal_core(gain=4.0, swapped=False, points=len(FREQ)):
    """Matched amplifiers hyb_i to iout and hyb_q to qout, no reverse path."""
    s = np.zeros((points, 4, 4), dtype=complex)
    i_in, q_in = (1, 0) if swapped else (0, 1)
    s[:, 2, i_in] = gain
    s[:, 3, q_in] = gain
    return s


def channel(hybrid, core, freq=FREQ):
    return model.cascade(sparam.network(freq, hybrid), sparam.network(freq, core)).s


def pair(angles_deg, ratio_db=None):
    """A channel pair whose I to Q angle is angles_deg at each point."""
    angles = np.radians(np.asarray(angles_deg, dtype=float))
    ratio = np.zeros(len(angles)) if ratio_db is None else np.asarray(ratio_db, dtype=float)
    return 10 ** (ratio / 20) * np.exp(1j * angles), np.ones(len(angles), dtype=complex)


# ======================================================================
# Cascade with known answers
# ======================================================================

def test_ideal_cascade_is_quadrature():
    s = channel(ideal_hybrid(), ideal_core())
    s21, s31 = model.channel_pair(s)
    assert sparam.quadrature_angle_deg(s21, s31) == pytest.approx([90.0] * 3, abs=1e-9)
    assert sparam.amp_imbalance_db(s21, s31) == pytest.approx(0.0, abs=1e-9)
    assert sparam.gain_db(s21, s31) == pytest.approx(20 * math.log10(4 / math.sqrt(2)), abs=1e-9)


def test_swapped_cascade_reads_180():
    s = channel(ideal_hybrid(), ideal_core(swapped=True))
    assert sparam.phase_imbalance_deg(*model.channel_pair(s)) == pytest.approx(180.0, abs=1e-9)
    right = model.channel_pair(channel(ideal_hybrid(), ideal_core()))
    assert model.phase_difference_deg(model.channel_pair(s), right) == pytest.approx(180.0, abs=1e-9)


def test_cascade_gain_not_doubled():
    s = channel(ideal_hybrid(), ideal_core(gain=1.0))
    assert np.abs(s[:, 1, 0]) == pytest.approx([1 / math.sqrt(2)] * 3, rel=1e-9)


def test_cascade_wrong_ports():
    hybrid = sparam.network(FREQ, ideal_hybrid())
    with pytest.raises(ValueError):
        model.cascade(hybrid, hybrid)


def test_cascade_other_grid():
    with pytest.raises(ValueError):
        model.cascade(sparam.network(FREQ, ideal_hybrid()), sparam.network(FREQ * 1.01, ideal_core()))


def test_image_rejection_of_known_errors():
    assert model.image_rejection_db(pair([91.0] * 3), 1) == pytest.approx(41.18, abs=0.01)
    assert model.image_rejection_db(pair([89.0] * 3), 1) == pytest.approx(41.18, abs=0.01)
    assert model.image_rejection_db(pair([90.0] * 3, [1.0] * 3), 1) == pytest.approx(24.81, abs=0.01)
    assert model.image_rejection_db(pair([-91.0] * 3), 1) < -40


# ======================================================================
# Worst values in both orders
# ======================================================================

def test_phase_difference_worst_both_orders():
    circuit = pair([90.0, 90.0])
    assert model.phase_difference_deg(pair([91.0, 93.0]), circuit) == pytest.approx(3.0)
    assert model.phase_difference_deg(pair([93.0, 91.0]), circuit) == pytest.approx(3.0)
    assert model.phase_difference_deg(circuit, pair([87.0, 89.0])) == pytest.approx(3.0)


def test_phase_difference_wraps():
    assert model.phase_difference_deg(pair([179.0]), pair([-179.0])) == pytest.approx(2.0)


def test_amplitude_difference_worst_both_orders():
    circuit = pair([90.0, 90.0], [0.0, 0.0])
    assert model.amplitude_difference_db(pair([90.0, 90.0], [0.2, -0.5]), circuit) == pytest.approx(0.5)
    assert model.amplitude_difference_db(pair([90.0, 90.0], [-0.5, 0.2]), circuit) == pytest.approx(0.5)


def test_noise_worst_both_orders():
    hybrid = np.repeat(ideal_hybrid(1), len(FREQ), axis=0)
    circuit = channel(ideal_hybrid(), ideal_core())
    circuit[:, 2, 0] *= 1.01
    first = model.model_figures(circuit, circuit, FREQ, {"iout": 4.0, "qout": 5.0}, hybrid)
    second = model.model_figures(circuit, circuit, FREQ, {"iout": 5.0, "qout": 4.0}, hybrid)
    assert first["nf_db"] == pytest.approx(5.0 + 10 * math.log10(2), abs=1e-9)
    assert second["nf_db"] == pytest.approx(first["nf_db"])


def test_noise_cascade_known_answer():
    assert model.cascade_noise_db(3.0, 0.5) == pytest.approx(6.0103, abs=1e-4)
    with pytest.raises(ValueError):
        model.cascade_noise_db(3.0, 2.0)
    with pytest.raises(ValueError):
        model.cascade_noise_db(3.0, 0.0)


def test_available_gain_of_matched_split():
    assert model.available_gain(ideal_hybrid(), 1) == pytest.approx([0.5] * 3)


def test_no_spot_point():
    with pytest.raises(ValueError):
        model.spot_index(np.array([4e9, 5e9]))


# ======================================================================
# Missing and garbled input
# ======================================================================

def test_touchstone_round_trip(tmp_path):
    written = model.write_touchstone(FREQ, ideal_core(), tmp_path / "core.s4p")
    network = model.read_touchstone(written, 4, len(FREQ))
    assert network.s == pytest.approx(ideal_core())


def test_touchstone_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_touchstone(tmp_path / "core.s4p", 4)


def test_touchstone_garbled():
    with pytest.raises(ValueError):
        model.read_touchstone(CASES / "model_garbled.s4p", 4)


def test_touchstone_wrong_ports():
    with pytest.raises(ValueError):
        model.read_touchstone(CASES / "model_two_port.s2p", 4)


def test_touchstone_not_finite(tmp_path):
    written = model.write_touchstone(FREQ, ideal_core(), tmp_path / "core.s4p")
    text = written.read_text().splitlines()
    rows = [number for number, line in enumerate(text) if line and line[0].isdigit()]
    words = text[rows[1]].split()
    words[3] = "nan"
    text[rows[1]] = " ".join(words)
    written.write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        model.read_touchstone(written, 4)


def test_touchstone_short(tmp_path):
    written = model.write_touchstone(FREQ, ideal_core(), tmp_path / "core.s4p")
    with pytest.raises(ValueError):
        model.read_touchstone(written, 4, points=81)


def test_scales_known_answer(tmp_path):
    capacitance, resistance, freq = 1.0e-12, 45.0, 6e9
    y_cap = 2j * math.pi * freq * capacitance
    rows = f"{freq:.10e} {-y_cap.real:.12e} {-y_cap.imag:.12e} {freq:.10e} {-1 / resistance:.12e} 0.0\n"
    (tmp_path / "scales.dat").write_text(rows)
    cap_scale, res_scale = model.read_scales(tmp_path, 0.5e-12)
    assert cap_scale == pytest.approx(2.0)
    assert res_scale == pytest.approx(0.9)


def test_scales_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_scales(tmp_path, 1e-12)


def test_scales_garbled(tmp_path):
    shutil.copy(CASES / "model_scales_garbled.dat", tmp_path / "scales.dat")
    with pytest.raises(ValueError):
        model.read_scales(tmp_path, 1e-12)


def test_scales_open_resistor(tmp_path):
    shutil.copy(CASES / "model_scales_open.dat", tmp_path / "scales.dat")
    with pytest.raises(ValueError):
        model.read_scales(tmp_path, 1e-12)


def test_core_ports_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_core(tmp_path)


def test_circuit_short_sweep(tmp_path):
    (tmp_path / "port1.dat").write_text("4e9 0.5 0 0.5 0 0.5 0\n8e9 0.5 0 0.5 0 0.5 0\n")
    with pytest.raises(ValueError):
        model.read_circuit(tmp_path)


def test_top_body_missing(tmp_path):
    path = tmp_path / "chuq_top.spice"
    path.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(ValueError):
        model.top_body(path)


def test_failed_deck_raises(tmp_path):
    deck = "* broken\nv1 a 0 dc 1\nx1 a 0 missing_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        model.simulate(deck, tmp_path, "broken")


def test_failure_words_in_log():
    assert model.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert model.FAILURE.search("noise simulation(s) aborted")
    assert not model.FAILURE.search("The temperature limiting function received NaN.")


def test_main_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) != 0


def test_main_unknown_argument(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model.main(["everything"]) != 0


def test_main_without_header(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main([]) != 0


# ======================================================================
# Element form against the simulated hybrid
# ======================================================================
# chuq_hybrid is simulated alone with the kit models at slow_cold, the
# corner with both the cap and the resistor high, through signoff so
# that the corner header is signoff's own.

ELEMENT_CONFIG = """include = "signoff/chuq.toml"

[[bench]]
name    = "model_hybrid"
command = "python3 -m chuq.model hybrid"
cell    = ["chuq_ind", "chuq_hybrid"]
"""


def test_element_form_against_hybrid(tmp_path):
    config = tmp_path / "element.toml"
    config.write_text(ELEMENT_CONFIG)
    out = tmp_path / "run"
    done = subprocess.run(["signoff", "sim", str(config), "model_hybrid", "--corner", "slow_cold",
                           "--samples", "0", "-j", "1", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    log = out / "spec" / "model_hybrid" / "slow_cold" / "command.log"
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}
    print({name: f"{value:.4g}" for name, value in figures.items()})
    assert set(figures) == {"hybrid_phase_error_deg", "hybrid_amp_error_db", "hybrid_s_error"}
    assert figures["hybrid_phase_error_deg"] < 0.2
    assert figures["hybrid_amp_error_db"] < 0.05
    assert figures["hybrid_s_error"] < 0.01


# ======================================================================
# Off-state reflection sweep
# ======================================================================

def test_equal_loads_cancel_at_rfin():
    s = ideal_hybrid()
    assert np.abs(model.input_reflection(s, 0.5, 0.5)) == pytest.approx([0.0] * 3, abs=1e-12)
    assert np.abs(model.input_reflection(s, 0.5, -0.5)) == pytest.approx([0.5] * 3)


def test_input_reflection_matches_cascade():
    s = ideal_hybrid()
    s[:, 0, 0] = 0.05
    s[:, 1, 1] = 0.1j
    core = np.zeros((len(FREQ), 4, 4), dtype=complex)
    core[:, 0, 0], core[:, 1, 1] = 0.3, -0.2j
    whole = channel(s, core)
    assert model.input_reflection(s, 0.3, -0.2j) == pytest.approx(whole[:, 0, 0])


def test_worst_over_any_phases():
    loss, _point = model.worst_return_loss(ideal_hybrid())
    assert loss == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_loss_by_phase_difference():
    losses = model.return_loss_by_difference(ideal_hybrid(), [60.0, -60.0, 180.0])
    assert losses == pytest.approx([12.041, 12.041, 6.021], abs=1e-3)


def test_tolerated_spread_known_answer():
    # |gamma_in| = 0.5 |sin(d / 2)| reaches 10 dB at d = 78.5 degrees
    assert model.tolerated_spread_deg([ideal_hybrid()]) == 78


def test_tolerated_spread_worst_both_orders():
    wide, narrow = ideal_hybrid(), ideal_hybrid()
    narrow[:, 0, 0] = 0.2
    assert model.tolerated_spread_deg([wide, narrow]) == model.tolerated_spread_deg([narrow, wide])
    assert model.tolerated_spread_deg([narrow, wide]) < 78


def test_tolerated_spread_none():
    s = ideal_hybrid()
    s[:, 0, 0] = 0.5
    assert model.tolerated_spread_deg([s]) is None


def test_off_figures_known_answer():
    core = np.zeros((len(FREQ), 4, 4), dtype=complex)
    core[:, 0, 0] = 0.4
    core[:, 1, 1] = 0.4 * np.exp(1j * np.radians([0.0, -10.0, 5.0]))
    front = np.zeros((len(FREQ), 3, 3), dtype=complex)
    front[:, 0, 0] = [0.1, 0.2, 0.05]
    circuit = front.copy()
    circuit[1, 0, 0] = 0.25
    figures = model.off_figures(core, front, circuit)
    assert figures["reflection_off"] == pytest.approx(0.4)
    assert figures["reflection_phase_difference_deg"] == pytest.approx(10.0)
    assert figures["input_rl_db"] == pytest.approx(20 * math.log10(5))
    assert figures["circuit_input_rl_db"] == pytest.approx(20 * math.log10(4))


def test_off_deck_has_no_bias_and_no_noise():
    deck = model.front_deck("header.spice", "cells.spice", bias=False)
    assert ".param iref_on=0 igc_on=0" in deck
    assert "noise " not in deck
    assert "noise v(iout) vp1" in model.front_deck("header.spice", "cells.spice")


def test_split_top_keeps_core_side():
    body = model.split_top(model.top_body())
    lines = body.splitlines()
    assert lines[0].split()[-4:] == list(model.SPLIT_PINS)
    core = next(line for line in lines if line.endswith("chuq_core"))
    assert core.split()[1:3] == ["hyb_i", "hyb_q"]
    hybrid = next(line for line in lines if line.endswith("chuq_hybrid"))
    assert hybrid.split()[2:4] == ["hyb_i_h", "hyb_q_h"]
    assert lines[-1] == ".ends model_top"


def test_split_top_needs_one_core(tmp_path):
    path = tmp_path / "chuq_top.spice"
    path.write_text(".subckt chuq_top rfin iout\nxhybrid rfin hyb_i hyb_q vss chuq_hybrid\n.ends chuq_top\n")
    with pytest.raises(ValueError):
        model.split_top(model.top_body(path))
