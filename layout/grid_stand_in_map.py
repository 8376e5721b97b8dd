# ----------------------------------------------------------------------
# grid_stand_in_map.py  stand-in terminal map of the first drawn core
# ----------------------------------------------------------------------
# Pairs every drawn npn13G2, rppd, rhigh and MOS with its schematic
# device through the nets it lands on, starting from the top-cell labels.
# Run under KLayout's Python with the GDS, a JSON list of the flattened
# schematic devices (path, model, nets) and the map to write.
import json
import sys

import klayout.db as db

sys.path.insert(0, sys.path[0] + "/../../layout")
import gridshapes  # noqa: E402

NETS = {"vss", "vcc", "amp_i", "amp_q", "xamp_i_c1", "xamp_q_c1", "igc", "iref", "xbias_ed"}
KINDS = {"npn13G2": "npn13g2", "rppd": "rppd", "rhigh": "rhigh", "nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
NPN_BASE = (-0.965, -1.26, 0.975, -1.02)
NPN_COLLECTOR = (-0.915, 1.01, 0.925, 1.25)

def drawn_devices(layout, top):
    pin_layer = layout.find_layer(8, 2)
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = iterator.inst_cell()
        kind = KINDS.get(cell.name.split("$")[0])
        if kind:
            trans = iterator.dtrans() * iterator.inst_dtrans()
            if kind == "npn13g2":
                boxes = [trans * db.DBox(*NPN_COLLECTOR), trans * db.DBox(*NPN_BASE),
                         trans * db.DBox(*gridshapes.NPN_EMITTER)]
            else:
                boxes = sorted((trans * shape.dbox for shape in cell.shapes(pin_layer).each()),
                               key=lambda box: (box.center().x, box.center().y))
            if len(boxes) in (2, 3):
                found.append((kind, boxes))

        iterator.next()
    return found

def main():
    gds, devices_path, out = sys.argv[1:4]
    schematic = json.load(open(devices_path))
    layout, top = gridshapes.read_layout(gds, "chuq_core")
    drawn = drawn_devices(layout, top)
    layout.flatten(top.cell_index(), -1, True)
    l2n, layers = gridshapes.connect(layout, top)
    metal = {"Metal1": db.Region(top.begin_shapes_rec(layout.layer(8, 0)))}
    for name, number in gridshapes.METALS.items():
        metal[name] = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))

    def net_of(layer, box):
        net = gridshapes.probe(l2n, layers, metal, layer, box.to_itype(layout.dbu))
        return None if net is None else gridshapes.net_key(net)

    names = {}
    for text, layer, box in gridshapes.pins(layout, top):
        key = net_of(layer, box.to_dtype(layout.dbu))
        if key:
            names[key] = text
    text_index = {}
    for name, number in gridshapes.METALS.items():
        index = layout.find_layer(number, 25)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            point = shape.dtext.trans.disp
            key = net_of(name, db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01))
            if key:
                names.setdefault(key, shape.text_string)
                text_index[shape.text_string] = key

    layout_devices = []
    for kind, boxes in drawn:
        keys = [net_of("Metal1", box) for box in boxes]
        layout_devices.append({"kind": kind, "boxes": boxes, "nets": keys, "used": False})

    def pins_of(model, nets):
        # c b e for an npn, the two Metal1 ends for the rest
        if model == "npn13g2":
            return [list(nets[:3])]
        ends = [nets[0], nets[2]] if model.startswith("sg13") else [nets[0], nets[1]]
        return [ends, ends[::-1]]

    known = {name: key for key, name in names.items()}
    left = [device for device in schematic if device[1] != "cap_cmim"]
    assigned = []
    progress = True
    while left and progress:
        progress = False
        for device in list(left):
            path, model, nets = device
            options = []
            for candidate in layout_devices:
                if candidate["used"] or candidate["kind"] != model:
                    continue
                for order in pins_of(model, nets):
                    fits = all(
                        (known.get(name) == key) if name in known else (key is not None and key not in names)
                        for name, key in zip(order, candidate["nets"]))
                    if fits:
                        options.append((candidate, order))
            if not options:
                continue
            groups = {}
            for option in options:
                groups.setdefault((tuple(option[0]["nets"]), tuple(option[1])), []).append(option)
            if len(groups) > 1:
                # Identical units are told apart by their count, and the I
                # channel from the Q channel by its side of x = 0.
                count = sum(1 for other in left if other[1] == model and other[2] == nets)
                sized = [group for group in groups.values() if len(group) == count]
                if not sized:
                    continue
                side = -1.0 if path.startswith("xamp_i") else 1.0
                sized.sort(key=lambda group: -side * sum(option[0]["boxes"][0].center().x for option in group))
                if len(sized) > 1 and not path.startswith("xamp_"):
                    continue
                options = sized[0]
            candidate, order = options[0]
            candidate["used"] = True
            for name, key in zip(order, candidate["nets"]):
                if name not in known:
                    known[name] = key
                    names[key] = name
            assigned.append((path, order, candidate["boxes"]))
            left.remove(device)
            progress = True

    terminals = []
    for path, order, boxes in assigned:
        for name, box in zip(order, boxes):
            if name in NETS:
                terminals.append({"device": path, "net": name, "layer": "Metal1",
                                  "box": [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)]})
    json.dump({"cell": "chuq_core", "terminals": terminals}, open(out, "w"), indent=1)
    print(f"{len(assigned)} devices paired, {len(left)} left: {[device[0] for device in left][:20]}")

if __name__ == "__main__":
    main()
