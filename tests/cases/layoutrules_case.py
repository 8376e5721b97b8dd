# ----------------------------------------------------------------------
# layoutrules_case.py  small layout with known rule violations
# ----------------------------------------------------------------------
import sys

import klayout.db as db

ACTIV  = (1, 0)
CONT   = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD    = (14, 0)


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rules_case")

    # substrate tie
    box(layout, cell, ACTIV, 0, 0, 1, 1)
    box(layout, cell, PSD, -0.2, -0.2, 1.2, 1.2)
    box(layout, cell, CONT, 0.42, 0.42, 0.58, 0.58)
    box(layout, cell, METAL1, 0, 0, 1, 1)
    cell.shapes(layout.layer(8, 2)).insert(db.DBox(0, 0, 1, 1))
    cell.shapes(layout.layer(8, 25)).insert(db.DText("vss", db.DTrans(0.5, 0.5)))

    # N+ areas ending 19.99 um right, 20.01 um left and 20.01 um above
    box(layout, cell, ACTIV, 3, 0, 20.99, 1)
    box(layout, cell, ACTIV, -20.01, 0, -2, 1)
    box(layout, cell, ACTIV, 0, 3, 1, 21.01)

    # Metal2 line of 0.40 um with a 0.20 um partner 0.23 um away over 1.01 um
    box(layout, cell, METAL2, 30, -2, 30.40, 3.01)
    box(layout, cell, METAL2, 30.63, 0, 30.83, 1.01)

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
