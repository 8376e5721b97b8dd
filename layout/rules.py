#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rules.py  own measurement of LU.b and wide-metal spacing
# ----------------------------------------------------------------------
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("rules.py: run under KLayout's Python ($PYTHON_EXE), which has klayout.db")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gridshapes import METALS  # noqa: E402

USAGE = "usage: $PYTHON_EXE layout/rules.py [--strict] LAYOUT.gds [TOP_CELL]"

# ======================================================================
# Layers and bounds
# ======================================================================
# GDS numbers as in the kit's KLayout deck (layers_def.drc)
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)
CONT        = (6, 0)

LU_B_DISTANCE = 20.0
CIRCLE_POINTS = 256

# metal stack from the tie up, each cut with the metals it joins
CUTS = [
    ((19, 0),  "Metal1",    "Metal2"),
    ((29, 0),  "Metal2",    "Metal3"),
    ((49, 0),  "Metal3",    "Metal4"),
    ((66, 0),  "Metal4",    "Metal5"),
    ((125, 0), "Metal5",    "TopMetal1"),
    ((133, 0), "TopMetal1", "TopMetal2"),
]
PIN_DATATYPE = 2
TEXT_DATATYPE = 25
TIE_NET = "vss"

# name, layer, classes of (space, wider than, run above), all in um
WIDE_METAL = [
    ("metal1",    (8, 0),   [(0.22, 0.30, 1.0), (0.60, 10.0, 10.0)]),
    ("metal2",    (10, 0),  [(0.24, 0.39, 1.0), (0.60, 10.0, 10.0)]),
    ("metal3",    (30, 0),  [(0.24, 0.39, 1.0), (0.60, 10.0, 10.0)]),
    ("metal4",    (50, 0),  [(0.24, 0.39, 1.0), (0.60, 10.0, 10.0)]),
    ("metal5",    (67, 0),  [(0.24, 0.39, 1.0), (0.60, 10.0, 10.0)]),
    ("topmetal2", (134, 0), [(5.00, 5.00, 50.0)]),
]

REQUIRED = {"Activ": ACTIV, "Metal1": (8, 0)}


class MeasurementError(Exception):
    pass


# ======================================================================
# Layout access
# ======================================================================

def load(path, top_name=None):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: not a file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasurementError(f"{path}: not readable as a layout ({error})")

    if top_name:
        if not layout.has_cell(top_name):
            raise MeasurementError(f"{path}: no cell named {top_name}")
        return layout, layout.cell(top_name)

    tops = layout.top_cells()
    if not tops:
        raise MeasurementError(f"{path}: no cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise MeasurementError(f"{path}: {len(tops)} top cells ({names}), so name one")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


# ======================================================================
# LU.b
# ======================================================================
# The kit's derivations are used for the two areas:
#   N+ area        = Activ not (pSD or nSD:block), inside PWell
#   substrate tie  = Activ and pSD, inside PWell
#   PWell          = not NWell, not PWell:block, not the rim of DigiSub
# The kit's deck flags an N+ polygon only when no part of it comes near a
# tie. Here every part is held to the bound, as the rule is worded, so a
# long N+ area with one end near a tie is still flagged.

def circle(radius):
    # Vertices are truncated toward the centre, so the polygon lies inside
    # the true circle (by at most 3 nm at 20 um) and a borderline part is
    # flagged rather than passed.
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(math.trunc(radius * math.cos(angle)),
                               math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def pin_boxes(layout, cell, metal, net):
    """Pin boxes of one metal that hold a label of net."""
    pin_index = layout.find_layer(METALS[metal], PIN_DATATYPE)
    text_index = layout.find_layer(METALS[metal], TEXT_DATATYPE)
    if pin_index is None or text_index is None:
        return db.Region()
    points = []
    for shape in cell.begin_shapes_rec(text_index).each():
        if shape.shape().is_text() and shape.shape().text_string.lower() == net:
            points.append(shape.trans() * shape.shape().text.trans.disp.to_p())
    boxes = db.Region()
    for shape in cell.begin_shapes_rec(pin_index).each():
        box = shape.shape().bbox().transformed(shape.trans())
        if any(box.contains(point) for point in points):
            boxes.insert(box)
    return boxes


def tied(layout, cell, ties, net=TIE_NET):
    """Ties whose contacts reach a pin of net through the metal stack."""
    metals = {metal: flat(layout, cell, (number, 0)) for metal, number in METALS.items()}
    cuts = [(flat(layout, cell, layer), low, high) for layer, low, high in CUTS]
    reached = {metal: metals[metal].interacting(pin_boxes(layout, cell, metal, net)) for metal in METALS}

    # grow through the cuts until no metal is added
    grown = True
    while grown:
        grown = False
        for cut, low, high in cuts:
            joined = cut.interacting(reached[low]) + cut.interacting(reached[high])
            for metal in (low, high):
                wider = metals[metal].interacting(reached[metal] + joined)
                if wider.count() > reached[metal].count():
                    reached[metal] = wider
                    grown = True

    contacts = flat(layout, cell, CONT).interacting(reached["Metal1"])
    return ties.interacting(contacts)


def lu_b(layout, cell):
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    digisub = flat(layout, cell, DIGISUB)
    outside_pwell = (flat(layout, cell, NWELL)
                     + flat(layout, cell, PWELL_BLOCK)
                     + (digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))))

    nplus = ((activ - psd - flat(layout, cell, NSD_BLOCK)) - outside_pwell).merged()
    ties = ((activ & psd) - outside_pwell).merged()
    live = tied(layout, cell, ties)

    # A tie counts only where its metal reaches a vss pin. A floating tie
    # row, or one that lands on another ground, holds no substrate.
    reach = live.minkowski_sum(circle(to_dbu(layout, LU_B_DISTANCE))).merged()
    beyond = nplus - reach

    return {
        "nplus_areas": nplus.count(),
        "substrate_ties": ties.count(),
        "floating_ties": ties.count() - live.count(),
        "lu_b_violations": nplus.interacting(beyond).count(),
    }


# ======================================================================
# Wide-metal spacing
# ======================================================================
# A line is wide where the layer survives an opening by half the width
# bound, which drops a line of exactly the bound. Every gap between a wide
# part and any shape of the same layer is checked, so the wide line can
# sit on either side. The markers of both classes are merged, and a gap
# that breaks both counts once.
# The kit's TM2.bR leaves shapes under IND out of the wide set. That is
# not done here because no inductor is drawn in this project.

def wide_metal(layout, cell):
    figures = {}
    total = 0

    for name, layer, classes in WIDE_METAL:
        metal = flat(layout, cell, layer)
        markers = db.Region()
        wide_lines = None

        for space, width, run in classes:
            half = to_dbu(layout, width / 2)
            wide = metal.sized(-half).sized(half) & metal
            if wide_lines is None:
                wide_lines = wide.count()

            # Shielding is off. With it on, the wide copy of a line hides
            # that line from a neighbour, and two wide lines side by side
            # are never flagged (the kit's deck misses them for this reason).
            pairs = metal.separation_check(
                wide, to_dbu(layout, space),
                metrics=db.Region.Euclidian,
                min_projection=to_dbu(layout, run) + 1,
                shielded=False)
            markers += pairs.polygons()

        violations = markers.merged().count()
        figures[f"{name}_shapes"] = metal.count()
        figures[f"{name}_wide_lines"] = wide_lines
        figures[f"{name}_violations"] = violations
        total += violations

    figures["wide_metal_violations"] = total
    return figures


# ======================================================================
# Command line
# ======================================================================

def measure(path, top_name=None):
    layout, cell = load(path, top_name)

    for label, layer in REQUIRED.items():
        if flat(layout, cell, layer).is_empty():
            raise MeasurementError(f"{path}: {label} {layer[0]}/{layer[1]} is empty in {cell.name}, "
                                   "so the rules can't be measured")

    figures = {}
    figures.update(lu_b(layout, cell))
    figures.update(wide_metal(layout, cell))
    return figures


def main(argv):
    # --strict makes a violation or an empty measurement fail the command
    strict = "--strict" in argv[1:]
    arguments = [argv[0]] + [word for word in argv[1:] if word != "--strict"]
    if len(arguments) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2

    try:
        figures = measure(arguments[1], arguments[2] if len(arguments) == 3 else None)
    except MeasurementError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    if strict and (figures["lu_b_violations"] or figures["wide_metal_violations"]
                   or not figures["nplus_areas"]):
        print("rules.py: the layout breaks LU.b or the wide-metal spacing", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
