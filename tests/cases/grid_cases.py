# ----------------------------------------------------------------------
# grid_cases.py  small layouts and terminal maps for gridshapes
# ----------------------------------------------------------------------
import json
import os
import sys

import klayout.db as db

METAL1   = (8, 0)
METAL2   = (10, 0)
VIA1     = (19, 0)
PIN2     = (10, 2)
TEXT2    = (10, 25)
CELL     = "chuq_core"


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def pin(layout, cell, x, y, name):
    box(layout, cell, PIN2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.shapes(layout.layer(*TEXT2)).insert(db.DText(name, db.DTrans(x, y)))


def terminal(device, net, layer, values):
    return {"device": device, "net": net, "layer": layer, "box": list(values)}


# ======================================================================
# Cases
# ======================================================================
# strap: 11 um of 1 um Metal2 with the vss pin on its first micron, a
# Metal1 pad and one Via1 under its last micron

def strap(layout, top):
    box(layout, top, METAL2, 0, 0, 11, 1)
    pin(layout, top, 0.5, 0.5, "vss")
    box(layout, top, METAL1, 10, 0, 11, 1)
    box(layout, top, VIA1, 10.405, 0.405, 10.595, 0.595)
    return [terminal("xa", "vss", "Metal2", (10, 0, 11, 1))]


def pad_terminal(layout, top):
    strap(layout, top)
    return [terminal("xa", "vss", "Metal1", (10, 0, 11, 1))]


def off_metal(layout, top):
    strap(layout, top)
    return [terminal("xa", "vss", "Metal2", (20, 0, 21, 1))]


def island(layout, top):
    strap(layout, top)
    box(layout, top, METAL2, 0, 5, 11, 6)
    return [terminal("xa", "vss", "Metal2", (10, 5, 11, 6))]


def short(layout, top):
    strap(layout, top)
    return [terminal("xa", "vss", "Metal2", (10, 0, 11, 1)), terminal("xb", "vcc", "Metal2", (5, 0, 6, 1))]


def missing_layer(layout, top):
    strap(layout, top)
    return [terminal("xa", "vss", "Metal3", (10, 0, 11, 1))]


def npn(layout, top):
    strap(layout, top)
    device = layout.create_cell("npn13G2")
    box(layout, device, METAL1, -0.35, -0.785, 0.35, 0.77)
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(20.0, 0.5))))
    return [terminal("xa", "vss", "Metal2", (10, 0, 11, 1))]


CASES = [strap, pad_terminal, off_metal, island, short, missing_layer, npn]


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for case in CASES:
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(CELL)
        terminals = case(layout, top)
        layout.write(os.path.join(folder, f"{case.__name__}.gds"))
        with open(os.path.join(folder, f"{case.__name__}.json"), "w") as stream:
            json.dump({"cell": CELL, "terminals": terminals}, stream)


if __name__ == "__main__":
    main()
