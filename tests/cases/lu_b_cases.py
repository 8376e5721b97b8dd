# ----------------------------------------------------------------------
# lu_b_cases.py  test layouts around the LU.b bound
# ----------------------------------------------------------------------
import math
import os
import sys

import klayout.db as db

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
VIA1        = (19, 0)
PSD         = (14, 0)
NWELL       = (31, 0)

NEAR = 19.99
FAR  = 20.01


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell, x, y, pin=True):
    box(layout, cell, ACTIV, x, y, x + 1, y + 1)
    box(layout, cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    box(layout, cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    box(layout, cell, METAL1, x, y, x + 1, y + 1)
    if pin:
        box(layout, cell, METAL1_PIN, x, y, x + 1, y + 1)
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("vss", db.DTrans(x + 0.5, y + 0.5)))


def tie_row(layout, cell, x, y, length):
    box(layout, cell, ACTIV, x, y, x + length, y + 1)
    box(layout, cell, PSD, x - 0.2, y - 0.2, x + length + 0.2, y + 1.2)
    for step in range(int(length)):
        box(layout, cell, CONT, x + step + 0.42, y + 0.42, x + step + 0.58, y + 0.58)
    box(layout, cell, METAL1, x, y, x + length, y + 1)


def nplus_right(layout, cell, reach):
    # far edge lies reach um to the right of the tie at the origin
    box(layout, cell, ACTIV, 3, 0, 1 + reach, 1)


def nplus_left(layout, cell, reach):
    box(layout, cell, ACTIV, -reach, 0, -2, 1)


# ======================================================================
# Cases
# ======================================================================

def near(layout, cell):
    tie(layout, cell, 0, 0)
    nplus_right(layout, cell, NEAR)


def far(layout, cell):
    tie(layout, cell, 0, 0)
    nplus_right(layout, cell, FAR)


def far_left(layout, cell):
    tie(layout, cell, 0, 0)
    nplus_left(layout, cell, FAR)
    nplus_right(layout, cell, NEAR)


def far_right(layout, cell):
    tie(layout, cell, 0, 0)
    nplus_left(layout, cell, NEAR)
    nplus_right(layout, cell, FAR)


def diagonal(reach):
    # Corner to corner at 45 degrees, on the 1 nm grid: 14.135 um gives
    # 19.990 um and 14.150 um gives 20.011 um.
    step = round(reach / math.sqrt(2), 3)

    def draw(layout, cell):
        tie(layout, cell, 0, 0)
        box(layout, cell, ACTIV, 3, 3, 1 + step, 1 + step)
    return draw


def tie_in_nwell(layout, cell):
    tie(layout, cell, 0, 0)
    box(layout, cell, NWELL, -1, -1, 2, 2)
    box(layout, cell, ACTIV, 4, 0, 5, 1)


def not_nplus(layout, cell):
    tie(layout, cell, 0, 0)
    nplus_right(layout, cell, NEAR)

    # N+ in a well, Activ under nSD:block, P+ Activ, all 40 um away
    box(layout, cell, NWELL, 39, -1, 42, 2)
    box(layout, cell, ACTIV, 40, 0, 41, 1)
    box(layout, cell, ACTIV, 45, 0, 46, 1)
    box(layout, cell, NSD_BLOCK, 44.8, -0.2, 46.2, 1.2)
    box(layout, cell, ACTIV, 50, 0, 51, 1)
    box(layout, cell, PSD, 49.8, -0.2, 51.2, 1.2)


def floating_row(joined):
    # Tie row 3 um below an N+ area whose far end is 40 um from the pinned
    # tie. Only the row's own metal path to the pin keeps the area legal.
    def draw(layout, cell):
        tie(layout, cell, 0, 0)
        box(layout, cell, ACTIV, 30, 0, 41, 1)
        tie_row(layout, cell, 30, -3, 10)
        if joined:
            box(layout, cell, VIA1, 0.41, 0.41, 0.59, 0.59)
            box(layout, cell, VIA1, 30.41, -2.59, 30.59, -2.41)
            box(layout, cell, METAL2, 0, -3, 31, 1)
    return draw


CASES = {
    "lu_near":           near,
    "lu_far":            far,
    "lu_far_left":       far_left,
    "lu_far_right":      far_right,
    "lu_near_diagonal":  diagonal(NEAR),
    "lu_far_diagonal":   diagonal(FAR),
    "lu_tie_in_nwell":   tie_in_nwell,
    "lu_not_nplus":      not_nplus,
    "lu_floating_row":   floating_row(False),
    "lu_joined_row":     floating_row(True),
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout, layout.create_cell(name))
        layout.write(os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1])
