# ----------------------------------------------------------------------
# kit.py  SG13G2 layers, PCell access and straight-wire drawing
# ----------------------------------------------------------------------
import json
import os
import shutil
import sys
import tempfile

try:
    import klayout.db as db
except ImportError:
    sys.exit("kit.py: run under KLayout's Python ($PYTHON_EXE), which has klayout.db")

PDK = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
PYCELLS = os.path.join(PDK, "libs.tech", "klayout", "python")
FIXED_GDS = os.path.join(PDK, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# ======================================================================
# Layers
# ======================================================================
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PIN_DATATYPE = 2
PAD = 0.42
TEXT_DATATYPE = 25


def _load_pycells():
    # The kit's PCell code imports pya, which standalone KLayout Python names klayout.db
    sys.path.insert(0, PYCELLS)
    sys.path.insert(0, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python"))
    sys.modules.setdefault("pya", db)

    # The kit's loader writes each preprocessed module under one fixed name
    # in the temp folder and deletes it, so two drawings that start together
    # collide. Each drawing loads it through a temp folder of its own.
    private = tempfile.mkdtemp(prefix="chuq-pycells-")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = None
        shutil.rmtree(private, ignore_errors=True)
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        sys.exit("kit.py: the SG13_dev PCell library did not load")
    return library


class Drawing:
    """One layout with the kit's PCells and fixed cells, drawn in um."""

    def __init__(self, top_name):
        if not os.path.isfile(FIXED_GDS):
            sys.exit(f"kit.py: no fixed-cell GDS at {FIXED_GDS}")
        _load_pycells()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top_name)
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self._pcells = {}
        self._fixed = {}
        self.terminals = {}

    # ------------------------------------------------------------------
    # cells
    # ------------------------------------------------------------------
    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"kit.py: PCell {name} {params} was not drawn")
            self._pcells[key] = cell
        return self._pcells[key]

    def fixed(self, name):
        if name not in self._fixed:
            source = db.Layout()
            source.read(FIXED_GDS)
            cell = source.cell(name)
            if cell is None:
                sys.exit(f"kit.py: no cell {name} in {FIXED_GDS}")
            target = self.layout.create_cell(name)
            target.copy_tree(cell)
            self._fixed[name] = target
        return self._fixed[name]

    def cell(self, name):
        return self.layout.create_cell(name)

    @staticmethod
    def trans(x, y, rotation=0, mirror=False):
        return db.DCplxTrans(1.0, rotation, mirror, x, y)

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        """Place child and return its pin boxes, Metal1 then GatPoly, in parent um."""
        trans = self.trans(x, y, rotation, mirror)
        parent.insert(db.DCellInstArray(child.cell_index(), trans))
        pins = {}
        for name, (layer, _) in (("Metal1", LAYERS["Metal1"]), ("GatPoly", LAYERS["GatPoly"])):
            index = self.layout.find_layer(layer, PIN_DATATYPE)
            if index is None:
                continue
            boxes = [trans * shape.dbox for shape in child.shapes(index).each() if shape.is_box()]
            pins[name] = sorted(boxes, key=lambda box: (round(box.center().y, 3), round(box.center().x, 3)))
        return pins

    # ------------------------------------------------------------------
    # shapes
    # ------------------------------------------------------------------
    def box(self, cell, layer, x1, y1, x2, y2):
        if isinstance(layer, str):
            layer = self.layer[layer]
        cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, cell, layer, x1, x2, y, width):
        self.box(cell, layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, cell, layer, x, y1, y2, width):
        self.box(cell, layer, x - width / 2, y1, x + width / 2, y2)

    def path(self, cell, layer, points, width):
        """Manhattan path through points, each corner squared off by half the width."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"path segment {(x1, y1)} to {(x2, y2)} is not straight")
            half = width / 2
            self.box(cell, layer, min(x1, x2) - half, min(y1, y2) - half,
                     max(x1, x2) + half, max(y1, y2) + half)

    def via(self, cell, x, y, bottom, top, columns=1, rows=1):
        stack = self.pcell("via_stack", b_layer=bottom, t_layer=top,
                           vn_columns=columns, vn_rows=rows,
                           vt1_columns=columns, vt1_rows=rows,
                           vt2_columns=columns, vt2_rows=rows)
        self.place(cell, stack, x, y)

        # intermediate pads meet the minimum metal area (0.144 um2)
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            if metal.startswith("TopMetal"):
                continue
            self.box(cell, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        return stack

    def label(self, cell, metal, x, y, text, pin=False, size=0.5, box=None):
        layer, _ = LAYERS[metal]
        text_layer = self.layout.layer(layer, TEXT_DATATYPE)
        cell.shapes(text_layer).insert(db.DText(text, db.DTrans(x, y)))
        if pin:
            pin_layer = self.layout.layer(layer, PIN_DATATYPE)
            half = size / 2
            shape = db.DBox(*box) if box else db.DBox(x - half, y - half, x + half, y + half)
            cell.shapes(pin_layer).insert(shape)

    # ------------------------------------------------------------------
    # device terminals for the grid measurement
    # ------------------------------------------------------------------
    def terminal(self, cell, device, net, layer, box):
        """Record where a device's connection to a supply or load net lands."""
        if not isinstance(box, db.DBox):
            box = db.DBox(*box)
        self.terminals.setdefault(cell.name, []).append((device, net, layer, box))

    def adopt(self, parent, child, trans, device=lambda name: name, net=lambda name: name):
        """Copy a placed child's terminal records into parent, renamed."""
        for name, net_name, layer, box in self.terminals.get(child.name, []):
            self.terminals.setdefault(parent.name, []).append(
                (device(name), net(net_name), layer, trans * box))

    def write_terminals(self, path):
        records = [{"device": device, "net": net, "layer": layer,
                    "box": [round(value, 4) for value in (box.left, box.bottom, box.right, box.top)]}
                   for device, net, layer, box in self.terminals.get(self.top.name, [])]
        with open(path, "w") as handle:
            json.dump({"cell": self.top.name, "terminals": records}, handle, indent=1)
            handle.write("\n")

    def metal1_strips(self, child, trans):
        """Metal1 drawing boxes of a placed device, left to right."""
        index = self.layer["Metal1"]
        region = db.Region(child.begin_shapes_rec(index)).merged()
        boxes = [trans * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda box: box.center().x)

    def poly_boxes(self, child, trans):
        index = self.layer["GatPoly"]
        region = db.Region(child.begin_shapes_rec(index)).merged()
        boxes = [trans * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda box: box.center().x)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
