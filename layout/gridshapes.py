# ----------------------------------------------------------------------
# gridshapes.py  drawn supply-net shapes for the grid solver
# ----------------------------------------------------------------------
import argparse
import json
import math
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("gridshapes.py: run under KLayout's Python ($PYTHON_EXE), which has klayout.db")

# ======================================================================
# Layers
# ======================================================================
METALS = {
    "Metal1":    8,
    "Metal2":    10,
    "Metal3":    30,
    "Metal4":    50,
    "Metal5":    67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
VIAS = {
    "Via1":    (19,  "Metal1",    "Metal2"),
    "Via2":    (29,  "Metal2",    "Metal3"),
    "Via3":    (49,  "Metal3",    "Metal4"),
    "Via4":    (66,  "Metal4",    "Metal5"),
    "TopVia1": (125, "Metal5",    "TopMetal1"),
    "TopVia2": (133, "TopMetal1", "TopMetal2"),
}
DRAWING = 0
PIN = 2
TEXT = 25

# emitter Metal1 strip of the kit's npn13G2, in the cell
NPN_CELL = "npn13G2"
NPN_EMITTER = (-0.35, -0.785, 0.35, 0.77)


class GridError(Exception):
    pass


# ======================================================================
# Inputs
# ======================================================================

def read_layout(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise GridError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell_name)
    if top is None:
        raise GridError(f"{path}: no cell {cell_name}")
    return layout, top


def read_map(path):
    try:
        with open(path) as stream:
            data = json.load(stream)
    except (OSError, ValueError) as error:
        raise GridError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("cell"), str):
        raise GridError(f"{path}: the terminal map names no cell")
    terminals = data.get("terminals")
    if not isinstance(terminals, list) or not terminals:
        raise GridError(f"{path}: the terminal map holds no terminals")
    for number, entry in enumerate(terminals):
        if not isinstance(entry, dict):
            raise GridError(f"{path}: terminal {number} is not an object")
        for key in ("device", "net", "layer"):
            if not isinstance(entry.get(key), str) or not entry[key]:
                raise GridError(f"{path}: terminal {number} has no {key}")
        if entry["layer"] not in METALS:
            raise GridError(f"{path}: terminal {number} ({entry['device']}) names the layer {entry['layer']}, which is no metal")
        box = entry.get("box")
        if (not isinstance(box, list) or len(box) != 4
                or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in box)
                or box[2] <= box[0] or box[3] <= box[1]):
            raise GridError(f"{path}: terminal {number} ({entry['device']}) has no valid box")
    return data


def dbox(values):
    return db.DBox(values[0], values[1], values[2], values[3])


def box_list(box, dbu):
    return [round(box.left * dbu, 4), round(box.bottom * dbu, 4),
            round(box.right * dbu, 4), round(box.top * dbu, 4)]


# ======================================================================
# Connectivity
# ======================================================================

def connect(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, number in METALS.items():
        layers[name] = l2n.make_layer(layout.layer(number, DRAWING), name)
    for name, (number, _, _) in VIAS.items():
        layers[name] = l2n.make_layer(layout.layer(number, DRAWING), name)
    for name in list(METALS) + list(VIAS):
        l2n.connect(layers[name])
    for name, (_, low, high) in VIAS.items():
        l2n.connect(layers[low], layers[name])
        l2n.connect(layers[name], layers[high])
    l2n.extract_netlist()
    return l2n, layers


def pins(layout, top):
    """(net, metal, box) of every pin box that holds a label of its metal."""
    found = []
    for metal, number in METALS.items():
        pin_index = layout.find_layer(number, PIN)
        text_index = layout.find_layer(number, TEXT)
        if pin_index is None or text_index is None:
            continue
        texts = []
        for shape in top.begin_shapes_rec(text_index).each():
            if shape.shape().is_text():
                trans = shape.trans()
                texts.append((shape.shape().text_string, trans * shape.shape().text.trans.disp.to_p()))
        for shape in top.begin_shapes_rec(pin_index).each():
            box = shape.shape().bbox().transformed(shape.trans())
            for text, point in texts:
                if box.contains(point):
                    found.append((text, metal, box))
    return found


def probe(l2n, layers, drawn, metal, box):
    """The net of metal under box, probed inside the shapes it overlaps."""
    under = drawn[metal] & db.Region(box)
    if under.is_empty():
        return None
    piece = next(iter(under.decompose_trapezoids_to_region().each()))
    centre = piece.bbox().center()
    return l2n.probe_net(layers[metal], centre)


def net_key(net):
    return (net.circuit().cell_index, net.cluster_id)


# ======================================================================
# Shapes
# ======================================================================

def rectangles(region, dbu, where):
    boxes = []
    for piece in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise GridError(f"{where}: a shape at {piece.bbox().to_dtype(dbu)} is not Manhattan")
        boxes.append(box_list(piece.bbox(), dbu))
    return sorted(boxes)


def npn_emitters(layout, top):
    """Emitter Metal1 boxes of every flattened npn13G2, in top-cell um."""
    cell = layout.cell(NPN_CELL)
    if cell is None:
        return []
    strip = dbox(NPN_EMITTER)
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        if iterator.inst_cell().name == NPN_CELL:
            trans = iterator.dtrans() * iterator.inst_dtrans()
            box = trans * strip
            found.append([round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)])
        iterator.next()
    return sorted(found)


def shapes(gds, terminal_map):
    data = read_map(terminal_map)
    layout, top = read_layout(gds, data["cell"])
    emitters = npn_emitters(layout, top)
    layout.flatten(top.cell_index(), -1, True)
    dbu = layout.dbu

    # every layer the map names must be drawn
    for metal in sorted({entry["layer"] for entry in data["terminals"]}):
        index = layout.find_layer(METALS[metal], DRAWING)
        if index is None or top.bbox_per_layer(index).empty():
            raise GridError(f"{gds}: the map names {metal}, which the layout does not draw")

    l2n, layers = connect(layout, top)
    drawn = {metal: db.Region(top.begin_shapes_rec(layout.layer(number, DRAWING))) for metal, number in METALS.items()}
    terminals = data["terminals"]
    names = sorted({entry["net"] for entry in terminals})
    pin_list = pins(layout, top)

    # nets by their pins, else by their first terminal
    nets = {}
    net_pins = {}
    for name in names:
        found = [(metal, box) for text, metal, box in pin_list if text == name]
        net_pins[name] = found
        for metal, box in found:
            net = probe(l2n, layers, drawn, metal, box)
            if net is None:
                raise GridError(f"the {name} pin on {metal} at {box.to_dtype(dbu)} lies on no {metal}")
            if name in nets and net_key(net) != net_key(nets[name]):
                raise GridError(f"the pins of {name} are not connected in the layout")
            nets[name] = net
    for entry in terminals:
        net = probe(l2n, layers, drawn, entry["layer"], dbox(entry["box"]).to_itype(dbu))
        if net is None:
            raise GridError(f"the {entry['layer']} terminal of {entry['device']} on {entry['net']}"
                            f" at {entry['box']} lands on no {entry['layer']}")
        name = entry["net"]
        if name not in nets:
            nets[name] = net
        elif net_key(net) != net_key(nets[name]):
            anchor = "pins" if net_pins[name] else "other terminals"
            raise GridError(f"the {entry['layer']} terminal of {entry['device']} at {entry['box']} lies on metal"
                            f" that is not connected to the {anchor} of {name}")
    seen = {}
    for name in names:
        key = net_key(nets[name])
        if key in seen:
            raise GridError(f"{seen[key]} and {name} are one net in the layout (a short)")
        seen[key] = name

    # rectangles, cuts and pins of each net
    result = {"cell": data["cell"], "nets": {}, "npn_emitters": emitters}
    for name in names:
        net = nets[name]
        layer_boxes = {}
        for metal in METALS:
            region = l2n.shapes_of_net(net, layers[metal], True)
            if not region.is_empty():
                layer_boxes[metal] = rectangles(region, dbu, f"{name} {metal}")
        cuts = []
        for via in VIAS:
            region = l2n.shapes_of_net(net, layers[via], True)
            unique = {tuple(box_list(polygon.bbox(), dbu)) for polygon in region.each()}
            cuts += [{"layer": via, "box": list(box)} for box in sorted(unique)]
        result["nets"][name] = {
            "layers": layer_boxes,
            "vias": cuts,
            "pins": [{"net": name, "layer": metal, "box": box_list(box, dbu)} for metal, box in net_pins[name]],
            "terminals": [entry for entry in terminals if entry["net"] == name],
        }
    return result


def main():
    parser = argparse.ArgumentParser(description="Shapes of the mapped nets for the grid solver")
    parser.add_argument("gds")
    parser.add_argument("terminals")
    parser.add_argument("out")
    arguments = parser.parse_args()
    try:
        result = shapes(arguments.gds, arguments.terminals)
    except GridError as error:
        print(f"gridshapes: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as stream:
        json.dump(result, stream)
    return 0


if __name__ == "__main__":
    sys.exit(main())
