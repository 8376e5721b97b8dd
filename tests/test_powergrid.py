# ----------------------------------------------------------------------
# test_powergrid.py  power_grid netlist handling, figures and refusals
# ----------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from chuq import grid, powergrid
from chuq.biasloop import cards

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
NETWORKED = {"vss", "vcc", "out"}


def klayout_python():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set, so the grid shapes can't be drawn")
    return path


def schematic():
    return powergrid.flatten(powergrid.read_subckts(CASES / "grid_flat_top.spice"))


def extracted(text=None):
    text = text or (CASES / "grid_extracted.spice").read_text()
    return [(name, model, nets) for _, name, model, nets in powergrid.extracted_devices(cards(text))]


# ======================================================================
# Flattener and grouping
# ======================================================================

def test_flattener():
    devices = {path: (model, nets) for path, model, nets in schematic()}
    assert devices["xa.xq1"] == ("npn13g2", ("out", "bias", "xa_e", "vss"))
    assert devices["xa.xrc"] == ("rppd", ("vcc", "out", "vss"))
    assert devices["xb.xre"] == ("rppd", ("xb_e", "vss", "vss"))
    assert devices["xrl"] == ("rppd", ("out", "vss", "vss"))
    assert devices["xc1"][0] == "cap_cmim"
    assert len(devices) == 10


def test_flattener_unknown_model(tmp_path):
    (tmp_path / "bad.spice").write_text(".subckt chuq_core a b\nX1 a b nokit_res w=1u\n.ends\n")
    with pytest.raises(ValueError, match="nokit_res"):
        powergrid.flatten(powergrid.read_subckts(tmp_path / "bad.spice"))


def injected_by_device():
    # current each extracted device drives into each mapped net
    return {"X0": {"out": -1e-3, "vss": 0.0}, "X1": {"vss": 1e-3},
            "X2": {"vcc": -1.1e-3, "out": 1.1e-3}, "X3": {"vcc": -0.1e-3, "out": 0.1e-3},
            "X4": {}, "X5": {}, "X6": {"vss": 3e-3},
            "X7": {"vcc": -3e-3}, "X8": {"vcc": 0.0}, "X9": {"out": -0.2e-3, "vss": 0.2e-3}}


def test_grouping_pairs_swapped_and_split_devices():
    currents = powergrid.schematic_currents(schematic(), extracted(), injected_by_device(), NETWORKED)
    assert currents["xa.xrc"] == {"out": pytest.approx(1.1e-3), "vcc": pytest.approx(-1.1e-3)}
    assert currents["xa.xm1"]["out"] == pytest.approx(0.1e-3)
    assert currents["xb.xre"]["vss"] == pytest.approx(3e-3)
    assert currents["xrl"]["vss"] == pytest.approx(0.2e-3)


def test_grouping_shares_the_mean():
    text = (CASES / "grid_extracted.spice").read_text().replace(
        "X9 vss out vss rppd l=2u w=1u b=0", "X9 vss out vss rppd l=2u w=1u b=0\nX11 out vss vss rppd l=2u w=1u b=0")
    devices = schematic() + [("xrl2", "rppd", ("out", "vss", "vss"))]
    injected = injected_by_device()
    injected["X11"] = {"out": -0.4e-3, "vss": 0.4e-3}
    currents = powergrid.schematic_currents(devices, extracted(text), injected, NETWORKED)
    assert currents["xrl"]["vss"] == pytest.approx(0.3e-3)
    assert currents["xrl2"]["vss"] == pytest.approx(0.3e-3)


def test_grouping_unequal_counts():
    text = (CASES / "grid_extracted.spice").read_text().replace(
        "X9 vss out vss rppd l=2u w=1u b=0", "X9 vss out vss rppd l=2u w=1u b=0\nX11 out vss vss rppd l=2u w=1u b=0")
    with pytest.raises(ValueError, match="1 in the schematic, 2 extracted"):
        powergrid.schematic_currents(schematic(), extracted(text), injected_by_device(), NETWORKED)


def test_grouping_joins_mos_fingers():
    # a two-finger device extracts as two, and its current is their sum
    text = (CASES / "grid_extracted.spice").read_text().replace(
        "X3 out bias vcc vss sg13_lv_nmos w=1u l=0.13u",
        "X3 out bias vcc vss sg13_lv_nmos w=0.5u l=0.13u\nX11 vcc bias out vss sg13_lv_nmos w=0.5u l=0.13u")
    injected = injected_by_device()
    injected["X3"] = {"vcc": -0.04e-3, "out": 0.04e-3}
    injected["X11"] = {"vcc": -0.06e-3, "out": 0.06e-3}
    currents = powergrid.schematic_currents(schematic(), extracted(text), injected, NETWORKED)
    assert currents["xa.xm1"]["out"] == pytest.approx(0.1e-3)
    assert currents["xa.xm1"]["vcc"] == pytest.approx(-0.1e-3)


def test_grouping_uneven_fingers_refused():
    # three fingers cannot be dealt out to two schematic devices
    text = (CASES / "grid_extracted.spice").read_text().replace(
        "X3 out bias vcc vss sg13_lv_nmos w=1u l=0.13u",
        "X3 out bias vcc vss sg13_lv_nmos w=1u l=0.13u\nX11 out bias vcc vss sg13_lv_nmos w=1u l=0.13u\n"
        "X12 out bias vcc vss sg13_lv_nmos w=1u l=0.13u")
    devices = schematic() + [("xm2", "sg13_lv_nmos", ("out", "bias", "vcc", "vss"))]
    injected = injected_by_device() | {"X11": {}, "X12": {}}
    with pytest.raises(ValueError, match="2 in the schematic, 3 extracted"):
        powergrid.schematic_currents(devices, extracted(text), injected, NETWORKED)


def test_grouping_device_missing_from_extraction():
    text = (CASES / "grid_extracted.spice").read_text().replace("X9 vss out vss rppd l=2u w=1u b=0\n", "")
    with pytest.raises(ValueError, match="differ"):
        powergrid.schematic_currents(schematic(), extracted(text), injected_by_device(), NETWORKED)


# ======================================================================
# Sense sources
# ======================================================================

def test_senses_leave_bodies_and_caps():
    text, senses = powergrid.add_senses((CASES / "grid_extracted.spice").read_text(), NETWORKED)
    lines = cards(text)
    npn = next(line for line in lines if line.startswith("X0 "))
    assert npn.split()[1].startswith("vgs_") and npn.split()[4] == "vss"
    assert next(line for line in lines if line.startswith("X10 ")).split()[1] == "out"
    mos = next(line for line in lines if line.startswith("X3 ")).split()
    assert mos[2] == "bias" and mos[4] == "vss"
    assert ("vgs_0", "X0", "out") in senses
    assert sum(1 for line in lines if line.startswith("vgs_")) == len(senses)
    assert lines[-1].startswith(".ends") or lines[-2].startswith(".ends")


def test_injections_sum_two_terminals_on_one_net():
    senses = [("vgs_0", "XP", "igc"), ("vgs_1", "XP", "igc"), ("vgs_2", "XP", "vcc")]
    measured = {"vgs_0": (2e-6, 2e-6), "vgs_1": (3e-6, 3.3e-6), "vgs_2": (-5e-6, -5e-6)}
    injected, drift = powergrid.injections(senses, measured)
    assert injected["XP"]["igc"] == pytest.approx(-5e-6)
    assert injected["XP"]["vcc"] == pytest.approx(5e-6)
    assert drift == pytest.approx(10.0)


def test_measures_missing_line():
    senses = [("vgs_0", "X0", "vss")]
    log = "supply_late = -1e-3\nsupply_early = -1e-3\nvgs_0_late = 1e-3\n"
    with pytest.raises(ValueError, match="vgs_0_early"):
        powergrid.read_measures(log, senses)


def test_measures_garbled_line():
    senses = [("vgs_0", "X0", "vss")]
    log = "supply_late = -1e-3\nsupply_early = -1e-3\nvgs_0_late = 1e-3\nvgs_0_early = nan\n"
    with pytest.raises(ValueError, match="vgs_0_early"):
        powergrid.read_measures(log, senses)


def test_deck_has_ramped_rails_and_threads():
    deck = powergrid.grid_deck("header.spice", "core.spice", [("vgs_0", "X0", "vss")])
    assert "set num_threads=1" in deck
    assert "pwl(0 0 5n 0 {5n+tramp} {vdd})" in deck
    assert "pwl(0 0 10n 0 {10n+tramp} 0.00011)" in deck
    assert ".tran 0.1n 3u" in deck and "i(v.xdut.vgs_0)" in deck


# ======================================================================
# Map checks
# ======================================================================

def device_currents():
    return {"xa.xq1": {"vss": 1e-3}, "xa.xrc": {"vcc": -1e-3}, "xb.xq1": {"vss": 2e-3},
            "xrl": {"vss": 4e-6}}


def entry(device, net, box=(0, 0, 1, 1)):
    return {"device": device, "net": net, "layer": "Metal1", "box": list(box)}


def test_map_complete_enough():
    terminals = [entry("xa.xq1", "vss"), entry("xa.xrc", "vcc"), entry("xb.xq1", "vss")]
    currents = powergrid.terminal_currents(terminals, device_currents(), {"vss", "vcc"})
    assert currents[("xb.xq1", "vss")] == pytest.approx(2e-3)


def test_map_leaves_out_current():
    terminals = [entry("xa.xq1", "vss"), entry("xa.xrc", "vcc")]
    with pytest.raises(ValueError, match="does not name"):
        powergrid.terminal_currents(terminals, device_currents(), {"vss", "vcc"})


def test_map_leaves_out_small_share_over_5ua():
    currents = device_currents()
    currents["xrl"] = {"vss": 6e-6}
    terminals = [entry("xa.xq1", "vss"), entry("xa.xrc", "vcc"), entry("xb.xq1", "vss")]
    with pytest.raises(ValueError, match="xrl"):
        powergrid.terminal_currents(terminals, currents, {"vss", "vcc"})


def test_map_names_wrong_net():
    terminals = [entry("xa.xq1", "vcc"), entry("xa.xrc", "vcc"), entry("xb.xq1", "vss")]
    with pytest.raises(ValueError, match="no terminal of it touches"):
        powergrid.terminal_currents(terminals, device_currents(), {"vss", "vcc"})


NPN = [("xa.xq1", "npn13g2", ("out", "bias", "vss", "vss")), ("xb.xq1", "npn13g2", ("out_b", "bias", "vss", "vss"))]
STRIPS = [[0, 0, 0.7, 1.555], [5, 0, 5.7, 1.555]]


def test_emitters_one_each():
    terminals = [entry("xa.xq1", "vss", STRIPS[0]), entry("xb.xq1", "vss", STRIPS[1])]
    powergrid.check_emitters(terminals, NPN, STRIPS)


def test_emitter_left_out():
    with pytest.raises(ValueError, match="0 map terminals"):
        powergrid.check_emitters([entry("xa.xq1", "vss", STRIPS[0])], NPN, STRIPS)


def test_emitter_twice():
    terminals = [entry("xa.xq1", "vss", STRIPS[0]), entry("xb.xq1", "vss", STRIPS[0])]
    with pytest.raises(ValueError, match="2 map terminals"):
        powergrid.check_emitters(terminals, NPN, STRIPS)


def test_emitter_not_drawn():
    terminals = [entry("xa.xq1", "vss", STRIPS[0]), entry("xb.xq1", "vss", (9, 0, 9.7, 1.5))]
    with pytest.raises(ValueError, match="no npn13G2 emitter"):
        powergrid.check_emitters(terminals, NPN, STRIPS)


# ======================================================================
# Mirror and VCC figures, both orders
# ======================================================================

def mirror_potentials(first, second, rfi=2.0e-3, rfq=2.0e-3):
    return {("xbias.xqr1", "vss"): 1e-3, ("xamp_i.xq1_01", "vss"): first, ("xamp_q.xq1_01", "vss"): second,
            ("xbias.xqr2", "vss_rfi"): 0.5e-3, ("xamp_i.xq2_01", "vss_rfi"): rfi,
            ("xamp_q.xq2_01", "vss_rfq"): rfq,
            ("xbias.xqb1", "vss_rfi"): 0.5e-3, ("xbias.xqb2", "vss_rfi"): -0.5e-3}


MIRROR_DEVICES = ["xbias.xqr1", "xbias.xqr2", "xamp_i.xq1_01", "xamp_q.xq1_01", "xamp_i.xq2_01",
                  "xamp_q.xq2_01", "xbias.xqb1", "xbias.xqb2"]


@pytest.mark.parametrize("first, second, unit", [(5e-3, 2e-3, "xamp_i.xq1_01"), (2e-3, 5e-3, "xamp_q.xq1_01")])
def test_mirror_worst(first, second, unit):
    figures, notes = powergrid.mirror_figures(mirror_potentials(first, second), MIRROR_DEVICES)
    assert figures["mirror_drop_stage1_mv"] == pytest.approx(4.0)
    assert figures["mirror_drop_stage2_i_mv"] == pytest.approx(1.5)
    assert figures["mirror_drop_stage2_sinks_mv"] == pytest.approx(1.0)
    assert figures["mirror_drop_mv"] == pytest.approx(4.0)
    assert unit in notes[0] and "xbias.xqb2" in notes[3]


# Reference 0.5 mV over the I return's pin, units over their own return
# pins: a unit 2.0 mV over its pin reads 1.5 mV, one 0.2 mV under 0.7 mV.
@pytest.mark.parametrize("rfi, rfq, worst", [(2.0e-3, -0.2e-3, "i"), (-0.2e-3, 2.0e-3, "q")])
def test_split_drop(rfi, rfq, worst):
    figures, notes = powergrid.mirror_figures(mirror_potentials(1e-3, 1e-3, rfi, rfq), MIRROR_DEVICES)
    other = "q" if worst == "i" else "i"
    assert figures[f"mirror_drop_stage2_{worst}_mv"] == pytest.approx(1.5)
    assert figures[f"mirror_drop_stage2_{other}_mv"] == pytest.approx(0.7)
    assert figures["mirror_drop_mv"] == pytest.approx(1.5)
    line = notes[1] if worst == "i" else notes[2]
    assert f"xamp_{worst}.xq2_01" in line and f"vss_rf{worst} pin" in line and "0.500 mV" in line


def test_split_drop_farthest_unit():
    potentials = mirror_potentials(1e-3, 1e-3)
    potentials[("xamp_q.xq2_02", "vss_rfq")] = 2.6e-3
    figures, notes = powergrid.mirror_figures(potentials, MIRROR_DEVICES + ["xamp_q.xq2_02"])
    assert figures["mirror_drop_stage2_q_mv"] == pytest.approx(2.1)
    assert "xamp_q.xq2_02" in notes[2]


def test_reference_on_vss_refused():
    potentials = mirror_potentials(1e-3, 1e-3)
    potentials[("xbias.xqr2", "vss")] = potentials.pop(("xbias.xqr2", "vss_rfi"))
    with pytest.raises(ValueError, match="no vss_rfi terminal of the reference xbias.xqr2"):
        powergrid.mirror_figures(potentials, MIRROR_DEVICES)


def test_split_drop_unit_on_vss_refused():
    potentials = mirror_potentials(1e-3, 1e-3)
    potentials[("xamp_i.xq2_01", "vss")] = potentials.pop(("xamp_i.xq2_01", "vss_rfi"))
    with pytest.raises(ValueError, match="no vss_rfi terminal of the output xamp_i.xq2_01"):
        powergrid.mirror_figures(potentials, MIRROR_DEVICES)


def test_mirror_output_missing():
    potentials = mirror_potentials(1e-3, 1e-3)
    del potentials[("xamp_q.xq1_01", "vss")]
    with pytest.raises(ValueError, match="xamp_q.xq1_01"):
        powergrid.mirror_figures(potentials, MIRROR_DEVICES)


# ======================================================================
# Mirror error end to end
# ======================================================================

def test_return_offsets_known_answer():
    offsets = powergrid.return_offsets(4.8, 4.4)
    assert [offset for _, _, offset in offsets] == pytest.approx([0.08, 0.02, 0.092, -0.046])
    assert offsets[2][:2] == (0.065, 0.05)


@pytest.mark.parametrize("stage2_i, stage2_q, rfi, rfq, offset", [
    (0.3, 0.4, 4.8, 4.4, 0.092),
    (0.4, 0.3, 4.4, 4.8, 0.092),
])
def test_mirror_error_worst(stage2_i, stage2_q, rfi, rfq, offset):
    figures = {"mirror_drop_stage2_i_mv": stage2_i, "mirror_drop_stage2_q_mv": stage2_q,
               "vss_rfi_current_ma": rfi, "vss_rfq_current_ma": rfq}
    result, notes = powergrid.error_figures(figures)
    assert result["return_offset_mv"] == pytest.approx(offset)
    assert result["mirror_error_mv"] == pytest.approx(0.4 + offset)
    assert len(notes) == 5 and "0.4000 mV inside" in notes[-1]
    worst = "65 mohm on vss_rfi" if rfi > rfq else "65 mohm on vss_rfq"
    assert f"{'+' if rfi > rfq else '-'}0.0920 mV" in next(note for note in notes if worst in note)


@pytest.mark.parametrize("missing", ["mirror_drop_stage2_q_mv", "vss_rfi_current_ma"])
def test_mirror_error_missing_input(missing):
    figures = {"mirror_drop_stage2_i_mv": 0.3, "mirror_drop_stage2_q_mv": 0.4,
               "vss_rfi_current_ma": 4.8, "vss_rfq_current_ma": 4.4}
    del figures[missing]
    with pytest.raises(ValueError, match=missing):
        powergrid.error_figures(figures)


@pytest.mark.parametrize("rfi, rfq", [(float("nan"), 4.4), (4.8, None)])
def test_return_offsets_garbled_current(rfi, rfq):
    with pytest.raises(ValueError, match="pin current"):
        powergrid.return_offsets(rfi, rfq)


def test_return_offsets_without_cases():
    with pytest.raises(ValueError, match="no pin resistance case"):
        powergrid.return_offsets(4.8, 4.4, ())


@pytest.mark.parametrize("order", [(-4e-3, -1e-3), (-1e-3, -4e-3)])
def test_vcc_worst(order):
    potentials = {("xamp_i.xrc1", "vcc"): -0.5e-3, ("xamp_q.xrc1", "vcc"): -0.5e-3,
                  ("xamp_i.xrc2", "vcc"): order[0], ("xamp_q.xrc2", "vcc"): order[1]}
    figures, notes = powergrid.vcc_figures(potentials)
    assert figures["vcc_drop_mv"] == pytest.approx(4.0)
    assert ("xamp_i.xrc2" if order[0] < order[1] else "xamp_q.xrc2") in notes[0]


def test_vcc_load_missing():
    with pytest.raises(ValueError, match="xamp_i.xrc1"):
        powergrid.vcc_figures({})


# ======================================================================
# Command
# ======================================================================

def run_command(env):
    return subprocess.run([sys.executable, "-m", "chuq.powergrid"], cwd=ROOT, capture_output=True, text=True,
                          env=env, timeout=120)


def test_command_without_run_folder():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_command(env)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


def test_command_without_netlist(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(CASES / "grid_flat_top.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    result = run_command(env)
    assert result.returncode != 0 and "SIGNOFF_NETLIST" in result.stderr


def test_failed_simulation(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: no such model' >&2\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        powergrid.simulate(powergrid.grid_deck("h", "n", []), tmp_path / "run", "grid")


# ======================================================================
# Shapes from small layouts
# ======================================================================

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("grid_cases")
    result = subprocess.run([klayout_python(), str(CASES / "grid_cases.py"), str(folder)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return folder


def shapes_of(folder, case, gds=None, terminal_map=None):
    out = folder / f"{case}.shapes.json"
    result = subprocess.run([klayout_python(), str(powergrid.SHAPES_SCRIPT), str(gds or folder / f"{case}.gds"),
                             str(terminal_map or folder / f"{case}.json"), str(out)],
                            capture_output=True, text=True, timeout=60)
    return result, out


def test_shapes_of_strap_solve_to_known_answer(drawn):
    result, out = shapes_of(drawn, "strap")
    assert result.returncode == 0, result.stderr
    shapes = json.loads(out.read_text())
    net = shapes["nets"]["vss"]
    assert net["layers"]["Metal2"] == [[0.0, 0.0, 11.0, 1.0]]
    assert net["vias"] == [{"layer": "Via1", "box": [10.405, 0.405, 10.595, 0.595]}]
    assert net["pins"][0]["layer"] == "Metal2"
    solution = grid.solve("vss", net, {("xa", "vss"): 1e-3}, grid.TYPICAL)
    assert solution.terminals[("xa", "vss")] == pytest.approx(0.88e-3, rel=1e-6)


def test_shapes_through_a_via(drawn):
    result, out = shapes_of(drawn, "pad_terminal")
    assert result.returncode == 0, result.stderr
    net = json.loads(out.read_text())["nets"]["vss"]
    solution = grid.solve("vss", net, {("xa", "vss"): 1e-3}, grid.TYPICAL)
    assert solution.terminals[("xa", "vss")] == pytest.approx(0.88e-3 + 9.0e-3, rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("off_metal", "lands on no Metal2"),
    ("island", "not connected to the pins of vss"),
    ("short", "one net in the layout"),
    ("missing_layer", "does not draw"),
])
def test_shapes_refused(drawn, case, message):
    result, out = shapes_of(drawn, case)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_npn_emitters_listed(drawn):
    result, out = shapes_of(drawn, "npn")
    assert result.returncode == 0, result.stderr
    assert json.loads(out.read_text())["npn_emitters"] == [[19.23, 0.15, 20.785, 0.85]]


def test_garbled_gds(drawn, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    result, _ = shapes_of(drawn, "strap", gds=garbled)
    assert result.returncode != 0 and "GDS" in result.stderr


def test_missing_gds(drawn, tmp_path):
    result, _ = shapes_of(drawn, "strap", gds=tmp_path / "none.gds")
    assert result.returncode != 0


@pytest.mark.parametrize("text", ["{\"cell\": \"chuq_core\", \"terminals\": [{\"device\": \"xa\"}]}", "{not json",
                                  "{\"cell\": \"chuq_core\", \"terminals\": []}"])
def test_garbled_map(drawn, tmp_path, text):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(text)
    result, _ = shapes_of(drawn, "strap", terminal_map=garbled)
    assert result.returncode != 0 and "gridshapes" in result.stderr


def test_missing_map(drawn, tmp_path):
    result, _ = shapes_of(drawn, "strap", terminal_map=tmp_path / "none.json")
    assert result.returncode != 0 and "gridshapes" in result.stderr


def test_shapes_need_klayout_python(drawn):
    result = subprocess.run([sys.executable, str(powergrid.SHAPES_SCRIPT), "a", "b", "c"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "PYTHON_EXE" in result.stderr


def test_ground_without_pin():
    shapes = {"nets": {"vss_rfq": {"layers": {"Metal2": [[0, 0, 11, 1]]}, "vias": [], "pins": [],
                                   "terminals": [{"device": "xa", "net": "vss_rfq", "layer": "Metal2",
                                                  "box": [10, 0, 11, 1]}]}}}
    with pytest.raises(ValueError, match="vss_rfq has no pin"):
        powergrid.grid_figures(shapes, {("xa", "vss_rfq"): 1e-3})
