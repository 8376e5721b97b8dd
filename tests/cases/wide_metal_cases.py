# ----------------------------------------------------------------------
# wide_metal_cases.py  test layouts around the wide-metal spacing bounds
# ----------------------------------------------------------------------
import os
import sys

import klayout.db as db

ACTIV  = (1, 0)
CONT   = (6, 0)
PSD    = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)

# layer, space, wider than, run above, partner width (um)
WIDE = {
    "metal1":    ((8, 0),   0.22, 0.30, 1.0,  0.20),
    "metal2":    ((10, 0),  0.24, 0.39, 1.0,  0.20),
    "metal3":    ((30, 0),  0.24, 0.39, 1.0,  0.20),
    "metal4":    ((50, 0),  0.24, 0.39, 1.0,  0.20),
    "metal5":    ((67, 0),  0.24, 0.39, 1.0,  0.20),
    "topmetal2": ((134, 0), 5.00, 5.00, 50.0, 2.00),
}
TEN = {
    "metal1":    ((8, 0),   0.60, 10.0, 10.0, 0.20),
    "metal2":    ((10, 0),  0.60, 10.0, 10.0, 0.20),
    "metal3":    ((30, 0),  0.60, 10.0, 10.0, 0.20),
    "metal4":    ((50, 0),  0.60, 10.0, 10.0, 0.20),
    "metal5":    ((67, 0),  0.60, 10.0, 10.0, 0.20),
}

STEP = 0.01
PITCH = 40.0


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell):
    box(layout, cell, ACTIV, -50, 0, -49, 1)
    box(layout, cell, PSD, -50.2, -0.2, -48.8, 1.2)


def pinned_tie(layout, cell):
    tie(layout, cell)
    box(layout, cell, CONT, -49.58, 0.42, -49.42, 0.58)
    box(layout, cell, METAL1, -50, 0, -49, 1)
    cell.shapes(layout.layer(8, 2)).insert(db.DBox(-50, 0, -49, 1))
    cell.shapes(layout.layer(8, 25)).insert(db.DText("vss", db.DTrans(-49.5, 0.5)))


def pair(layout, cell, layer, x, y, width, partner, gap, run, wide_left=True):
    # The tested line runs 2 um past the partner at each end, so the
    # parallel run is the partner length.
    if wide_left:
        box(layout, cell, layer, x, y - 2, x + width, y + run + 2)
        box(layout, cell, layer, x + width + gap, y, x + width + gap + partner, y + run)
    else:
        box(layout, cell, layer, x, y, x + partner, y + run)
        box(layout, cell, layer, x + partner + gap, y - 2, x + partner + gap + width, y + run + 2)


# ======================================================================
# Cases
# ======================================================================
# Each case is drawn on every layer of its class at once. "broken" has
# the gap 0.01 um under its bound and the width and run 0.01 um over
# theirs. Every other case moves one of the three 0.01 um to the legal
# side of its bound.

def shifted(gap=-STEP, width=STEP, run=STEP, wide_left=True, both=False):
    def draw(layout, cell, classes):
        tie(layout, cell)
        for layer, space, wider, above, partner in classes.values():
            line = wider + width
            pair(layout, cell, layer, 0, 0, line, line if both else partner,
                 space + gap, above + run, wide_left)
    return draw


CLASS_CASES = {
    "broken":              shifted(),
    "gap_over":            shifted(gap=STEP),
    "width_under":         shifted(width=-STEP),
    "run_under":           shifted(run=-STEP),
    "wide_right":          shifted(wide_left=False),
    "wide_right_gap_over": shifted(gap=STEP, wide_left=False),
    "both_wide":           shifted(both=True),
}


def holds(layout, cell):
    # N+ area 19.99 um from its tie, and every bound met exactly
    pinned_tie(layout, cell)
    box(layout, cell, ACTIV, -47, 0, -29.01, 1)

    for classes, y in ((WIDE, 0), (TEN, 100)):
        for layer, space, wider, above, partner in classes.values():
            pair(layout, cell, layer, 0, y, wider + STEP, partner, space, above + STEP)
            pair(layout, cell, layer, PITCH, y, wider, partner, space - STEP, above + STEP)
            pair(layout, cell, layer, 2 * PITCH, y, wider + STEP, partner, space - STEP, above)


def no_activ(layout, cell):
    pair(layout, cell, METAL1, 0, 0, 0.5, 0.2, 0.5, 2)


def no_metal1(layout, cell):
    tie(layout, cell)
    pair(layout, cell, METAL2, 0, 0, 0.5, 0.2, 0.5, 2)


def two_tops(layout, cell):
    tie(layout, cell)
    box(layout, cell, METAL1, -50, 0, -49, 1)
    other = layout.create_cell("two_tops_other")
    tie(layout, other)
    box(layout, other, METAL1, -50, 0, -49, 1)


LAYOUT_CASES = {
    "holds":     holds,
    "no_activ":  no_activ,
    "no_metal1": no_metal1,
    "two_tops":  two_tops,
}


def main(folder):
    os.makedirs(folder, exist_ok=True)

    cases = [(name, draw, ()) for name, draw in LAYOUT_CASES.items()]
    for prefix, classes in (("wide", WIDE), ("ten", TEN)):
        for name, draw in CLASS_CASES.items():
            cases.append((f"{prefix}_{name}", draw, (classes,)))

    for name, draw, arguments in cases:
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout, layout.create_cell(name), *arguments)
        layout.write(os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1])
