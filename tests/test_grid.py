# ----------------------------------------------------------------------
# test_grid.py  grid solver against hand-solved straps and vias
# ----------------------------------------------------------------------
import pytest

from chuq import grid, powergrid


def wire(length, width=1.0, layer="Metal2", terminals=(("xa", None),), vias=(), extra=None):
    layers = {layer: [[0, 0, length, width]]}
    if extra:
        for name, boxes in extra.items():
            layers.setdefault(name, []).extend(boxes)
    entries = [{"device": device, "net": "w", "layer": layer if at is None or len(at) == 4 else at[0],
                "box": list(at) if at is not None and len(at) == 4 else
                ([length - 1, 0, length, width] if at is None else list(at[1]))}
               for device, at in terminals]
    return {"layers": layers, "vias": list(vias),
            "pins": [{"net": "w", "layer": layer, "box": [0, 0, 1, width]}],
            "terminals": entries}


# ======================================================================
# Known answers
# ======================================================================

def test_strap_typical():
    # 10 squares between the pin cell and the terminal cell
    solution = grid.solve("w", wire(11), {("xa", "w"): 1e-3}, grid.TYPICAL)
    assert solution.terminals[("xa", "w")] == pytest.approx(0.88e-3, rel=1e-6)
    assert solution.pin_current == pytest.approx(1e-3)
    ratio, where = grid.worst_density(solution)
    assert ratio == pytest.approx(0.5, rel=1e-6)
    assert "Metal2" in where


def test_strap_worst():
    solution = grid.solve("w", wire(11), {("xa", "w"): 1e-3}, grid.WORST)
    assert solution.terminals[("xa", "w")] == pytest.approx(1.2 * 0.103 * 10 * 1e-3, rel=1e-6)


def test_current_drawn_out_reads_negative():
    solution = grid.solve("w", wire(11), {("xa", "w"): -1e-3}, grid.TYPICAL)
    assert solution.terminals[("xa", "w")] == pytest.approx(-0.88e-3, rel=1e-6)


def test_worst_figures_are_the_larger_kit_figure_hot():
    assert grid.WORST.metal["Metal1"] == pytest.approx(1.2 * 0.135)
    assert grid.WORST.metal["TopMetal2"] == pytest.approx(1.2 * 0.0145)
    assert grid.WORST.cut["Via1"] == pytest.approx(24.0)
    assert grid.TYPICAL.cut["TopVia2"] == pytest.approx(1.1)


def test_shared_strap():
    # 1 mA at 10.5 um and 2 mA at 20.5 um, so 3 mA on the first part
    shapes = {"layers": {"Metal2": [[0, 0, 11, 1], [11, 0, 21, 1]]}, "vias": [],
              "pins": [{"net": "w", "layer": "Metal2", "box": [0, 0, 1, 1]}],
              "terminals": [{"device": "xa", "net": "w", "layer": "Metal2", "box": [10, 0, 11, 1]},
                            {"device": "xb", "net": "w", "layer": "Metal2", "box": [20, 0, 21, 1]}]}
    solution = grid.solve("w", shapes, {("xa", "w"): 1e-3, ("xb", "w"): 2e-3}, grid.TYPICAL)
    near = 10 * 0.088 * 3e-3
    assert solution.terminals[("xa", "w")] == pytest.approx(near, rel=1e-6)
    assert solution.terminals[("xb", "w")] == pytest.approx(near + 10 * 0.088 * 2e-3, rel=1e-6)
    ratios = sorted(ratio for ratio, _, _ in solution.densities)
    assert ratios[-1] == pytest.approx(1.5, rel=1e-6)
    assert ratios[0] == pytest.approx(1.0, rel=1e-6)
    assert "(0.000,0.000;11.000,1.000)" in grid.worst_density(solution)[1]


def test_wire_over_rating():
    solution = grid.solve("w", wire(11, layer="Metal1"), {("xa", "w"): 2e-3}, grid.WORST)
    ratio, where = grid.worst_density(solution)
    assert ratio == pytest.approx(2.0, rel=1e-6)
    assert ratio > 0.8 and "Metal1" in where


def test_too_few_cuts():
    # Metal1 pad joined to the Metal2 strap by one Via1
    shapes = wire(11, terminals=(("xa", ("Metal1", [10, 0, 11, 1])),),
                  vias=[{"layer": "Via1", "box": [10.405, 0.405, 10.595, 0.595]}],
                  extra={"Metal1": [[10, 0, 11, 1]]})
    solution = grid.solve("w", shapes, {("xa", "w"): 1e-3}, grid.TYPICAL)
    ratio, where = grid.worst_density(solution)
    assert ratio == pytest.approx(2.5, rel=1e-6)
    assert where.startswith("Via1")
    assert solution.terminals[("xa", "w")] == pytest.approx(0.88e-3 + 9.0e-3, rel=1e-6)


def test_light_elements_do_not_count():
    solution = grid.solve("w", wire(11), {("xa", "w"): 0.05e-3}, grid.TYPICAL)
    assert solution.densities == []


# ======================================================================
# Refusals
# ======================================================================

def test_terminal_on_no_metal():
    shapes = wire(11, terminals=(("xa", [20, 0, 21, 1]),))
    with pytest.raises(ValueError, match="lands on no metal"):
        grid.solve("w", shapes, {("xa", "w"): 1e-3})


def test_pin_on_no_metal():
    shapes = wire(11)
    shapes["pins"][0]["box"] = [30, 0, 31, 1]
    with pytest.raises(ValueError, match="pin"):
        grid.solve("w", shapes, {("xa", "w"): 1e-3})


def test_via_on_no_metal():
    shapes = wire(11, vias=[{"layer": "Via1", "box": [5, 0.4, 5.2, 0.6]}])
    with pytest.raises(ValueError, match="no Metal1"):
        grid.solve("w", shapes, {("xa", "w"): 1e-3})


def test_missing_current():
    with pytest.raises(ValueError, match="no current"):
        grid.solve("w", wire(11), {})


def test_current_without_terminal():
    with pytest.raises(ValueError, match="no terminal"):
        grid.solve("w", wire(11), {("xa", "w"): 1e-3, ("xz", "w"): 1e-3})


def test_garbled_box():
    shapes = wire(11)
    shapes["layers"]["Metal2"][0] = [0, 0, "eleven", 1]
    with pytest.raises(ValueError, match="four numbers"):
        grid.solve("w", shapes, {("xa", "w"): 1e-3})


def test_unknown_layer():
    shapes = wire(11)
    shapes["layers"]["Metal9"] = [[0, 0, 1, 1]]
    with pytest.raises(ValueError, match="Metal9"):
        grid.solve("w", shapes, {("xa", "w"): 1e-3})


def two_ended(first, second):
    return {"layers": {"Metal2": [[0, 0, 11, 1]]}, "vias": [], "pins": [],
            "terminals": [{"device": "xa", "net": "w", "layer": "Metal2", "box": [0, 0, 1, 1]},
                          {"device": "xb", "net": "w", "layer": "Metal2", "box": [10, 0, 11, 1]}]}, \
        {("xa", "w"): first, ("xb", "w"): second}


def test_unpinned_balanced():
    shapes, currents = two_ended(1e-3, -1e-3)
    solution = grid.solve("w", shapes, currents, grid.TYPICAL)
    drop = solution.terminals[("xa", "w")] - solution.terminals[("xb", "w")]
    assert drop == pytest.approx(0.88e-3, rel=1e-6)


def test_unpinned_unbalanced():
    shapes, currents = two_ended(1e-3, -0.9e-3)
    with pytest.raises(ValueError, match="no pin"):
        grid.solve("w", shapes, currents)


def test_island_without_current():
    shapes = wire(11)
    shapes["layers"]["Metal2"].append([0, 5, 11, 6])
    with pytest.raises(ValueError, match=r"island of drawn metal at \(0\.000,5\.000;11\.000,6\.000\) on Metal2"):
        grid.solve("w", shapes, {("xa", "w"): 1e-3})


def test_island_of_a_via_pad():
    # Metal1 pad under the strap's far end, joined by a cut to nothing
    shapes = wire(11, extra={"Metal1": [[20, 0, 21, 1]]})
    with pytest.raises(ValueError, match="island.*Metal1"):
        grid.solve("w", shapes, {("xa", "w"): 1e-3})


def test_pad_joined_by_a_cut_is_no_island():
    shapes = wire(11, vias=[{"layer": "Via1", "box": [10.405, 0.405, 10.595, 0.595]}],
                  extra={"Metal1": [[10, 0, 11, 1]]})
    solution = grid.solve("w", shapes, {("xa", "w"): 1e-3}, grid.TYPICAL)
    assert solution.terminals[("xa", "w")] == pytest.approx(0.88e-3, rel=1e-6)


def test_floating_metal_with_current():
    shapes = wire(11)
    shapes["layers"]["Metal2"].append([0, 5, 11, 6])
    shapes["terminals"].append({"device": "xb", "net": "w", "layer": "Metal2", "box": [10, 5, 11, 6]})
    with pytest.raises(ValueError, match="no path"):
        grid.solve("w", shapes, {("xa", "w"): 1e-3, ("xb", "w"): 1e-3})


# ======================================================================
# Worst of two nets, both orders
# ======================================================================

@pytest.mark.parametrize("order", [("light", "heavy"), ("heavy", "light")])
def test_worst_net(order):
    amps = {"light": 0.4e-3, "heavy": 1.2e-3}
    solutions = {}
    for net in order:
        shapes = wire(11)
        for entry in shapes["terminals"] + shapes["pins"]:
            entry["net"] = net
        solutions[net] = grid.solve(net, shapes, {("xa", net): amps[net]}, grid.TYPICAL)
    figures, notes = powergrid.density_figures(solutions)
    assert figures["density_ratio"] == pytest.approx(0.6, rel=1e-6)
    assert figures["density_ratio_light"] == pytest.approx(0.2, rel=1e-6)
    assert "heavy" in notes[0]
