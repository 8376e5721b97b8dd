# ----------------------------------------------------------------------
# grid.py  resistor network of the drawn supply nets
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

# ======================================================================
# Kit figures
# ======================================================================
# Sheet resistance in ohm/sq and cut resistance in ohm, from the kit's
# LEF (SG13G2 technology LEF, sg13g2_tech.lef) and its typical ITF
# (SG13G2 typical interconnect, sg13g2_typ.itf). The worst set takes the
# larger figure of the two and raises it by 20 % for 85 C. The kit gives
# no temperature coefficient for vias, so they are raised by the same
# 20 % as the metals.
TYPICAL_SHEET = {
    "Metal1":    0.110,
    "Metal2":    0.088,
    "Metal3":    0.088,
    "Metal4":    0.088,
    "Metal5":    0.088,
    "TopMetal1": 0.018,
    "TopMetal2": 0.011,
}
LEF_SHEET = {
    "Metal1":    0.135,
    "Metal2":    0.103,
    "Metal3":    0.103,
    "Metal4":    0.103,
    "Metal5":    0.103,
    "TopMetal1": 0.021,
    "TopMetal2": 0.0145,
}
TYPICAL_CUT = {
    "Via1":    9.0,
    "Via2":    9.0,
    "Via3":    9.0,
    "Via4":    9.0,
    "TopVia1": 2.2,
    "TopVia2": 1.1,
}
LEF_CUT = {
    "Via1":    20.0,
    "Via2":    20.0,
    "Via3":    20.0,
    "Via4":    20.0,
    "TopVia1": 4.0,
    "TopVia2": 2.2,
}
HOT = 1.2

# LEF DCCURRENTDENSITY AVERAGE, mA/um for metal and mA a cut for vias
METAL_RATING = {
    "Metal1":    1.0,
    "Metal2":    2.0,
    "Metal3":    2.0,
    "Metal4":    2.0,
    "Metal5":    2.0,
    "TopMetal1": 15.0,
    "TopMetal2": 16.0,
}
VIA_RATING = {
    "Via1":    0.4,
    "Via2":    0.4,
    "Via3":    0.4,
    "Via4":    0.4,
    "TopVia1": 1.4,
    "TopVia2": 10.0,
}

VIA_STACK = {
    "Via1":    ("Metal1", "Metal2"),
    "Via2":    ("Metal2", "Metal3"),
    "Via3":    ("Metal3", "Metal4"),
    "Via4":    ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}

CELL_UM = 1.0
COUNTED_MA = 0.1
UNPINNED_BALANCE = 0.01


@dataclass(frozen=True)
class Sheet:
    name: str
    metal: dict
    cut: dict


WORST = Sheet("worst",
              {layer: HOT * max(LEF_SHEET[layer], TYPICAL_SHEET[layer]) for layer in LEF_SHEET},
              {layer: HOT * max(LEF_CUT[layer], TYPICAL_CUT[layer]) for layer in LEF_CUT})
TYPICAL = Sheet("typical", dict(TYPICAL_SHEET), dict(TYPICAL_CUT))
SHEETS = {"worst": WORST, "typical": TYPICAL}


# ======================================================================
# Mesh
# ======================================================================

@dataclass
class Rectangle:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    columns: int
    rows: int
    base: int

    @property
    def dx(self):
        return (self.x2 - self.x1) / self.columns

    @property
    def dy(self):
        return (self.y2 - self.y1) / self.rows

    def node(self, column, row):
        return self.base + row * self.columns + column

    def label(self):
        return f"({self.x1:.3f},{self.y1:.3f};{self.x2:.3f},{self.y2:.3f})"


@dataclass
class Edge:
    """Links across the shared edge of two touching rectangles."""
    layer: str
    first: int
    second: int
    length: float
    nodes_a: np.ndarray
    nodes_b: np.ndarray
    conductance: np.ndarray
    where: str


@dataclass
class Via:
    layer: str
    box: tuple
    bottom: int
    top: int
    conductance: float


@dataclass
class Network:
    net: str
    sheet: Sheet
    rectangles: list = field(default_factory=list)
    edges: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    nodes: int = 0
    index: dict = field(default_factory=dict)

    def on_layer(self, layer):
        """Rectangle numbers and their (x1, y1, x2, y2) on one layer."""
        if layer not in self.index:
            numbers = np.array([number for number, rectangle in enumerate(self.rectangles)
                                if rectangle.layer == layer], dtype=int)
            bounds = np.array([[self.rectangles[number].x1, self.rectangles[number].y1,
                                self.rectangles[number].x2, self.rectangles[number].y2]
                               for number in numbers]).reshape(-1, 4)
            self.index[layer] = (numbers, bounds)
        return self.index[layer]


def _box(values, what):
    if not isinstance(values, (list, tuple)) or len(values) != 4:
        raise ValueError(f"{what}: a box is four numbers, not {values!r}")
    try:
        x1, y1, x2, y2 = (float(value) for value in values)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: a box is four numbers, not {values!r}") from None
    if not all(math.isfinite(value) for value in (x1, y1, x2, y2)) or x2 <= x1 or y2 <= y1:
        raise ValueError(f"{what}: empty or unordered box {values!r}")
    return x1, y1, x2, y2


def _nm(value):
    return int(round(value * 1000.0))


def build(net, layers, vias, sheet=WORST):
    """Mesh of one net from its rectangles by layer and its via cuts."""
    network = Network(net, sheet)
    for layer, boxes in layers.items():
        if layer not in sheet.metal:
            raise ValueError(f"{net}: unknown metal layer {layer}")
        for index, values in enumerate(boxes):
            x1, y1, x2, y2 = _box(values, f"{net} {layer} rectangle {index}")
            columns = max(1, math.ceil((x2 - x1) / CELL_UM - 1e-9))
            rows = max(1, math.ceil((y2 - y1) / CELL_UM - 1e-9))
            network.rectangles.append(Rectangle(layer, x1, y1, x2, y2, columns, rows, network.nodes))
            network.nodes += columns * rows
    if network.nodes == 0:
        raise ValueError(f"{net}: no metal")
    _touching(network)
    for index, via in enumerate(vias):
        layer = via.get("layer")
        if layer not in VIA_STACK:
            raise ValueError(f"{net}: unknown via layer {layer!r}")
        box = _box(via.get("box"), f"{net} {layer} cut {index}")
        low, high = VIA_STACK[layer]
        bottom = locate(network, low, box)
        top = locate(network, high, box)
        if bottom is None or top is None:
            side = low if bottom is None else high
            raise ValueError(f"{net}: {layer} cut at {box} has no {side} of the net")
        network.vias.append(Via(layer, box, bottom, top, 1.0 / sheet.cut[layer]))
    return network


def _touching(network):
    by_layer = {}
    for index, rectangle in enumerate(network.rectangles):
        by_layer.setdefault(rectangle.layer, []).append(index)
    for layer, indices in by_layer.items():
        rects = network.rectangles
        right = {}
        top = {}
        for index in indices:
            right.setdefault(_nm(rects[index].x2), []).append(index)
            top.setdefault(_nm(rects[index].y2), []).append(index)
        for index in indices:
            second = rects[index]
            for first_index in right.get(_nm(second.x1), ()):
                _vertical_edge(network, first_index, index)
            for first_index in top.get(_nm(second.y1), ()):
                _horizontal_edge(network, first_index, index)


def _pairs(a_low, a_step, a_count, b_low, b_step, b_count):
    """Overlapping intervals of two rows of cells along a shared edge."""
    a_start = a_low + a_step * np.arange(a_count)
    b_start = b_low + b_step * np.arange(b_count)
    low = np.maximum(a_start[:, None], b_start[None, :])
    high = np.minimum(a_start[:, None] + a_step, b_start[None, :] + b_step)
    overlap = high - low
    ia, ib = np.nonzero(overlap > 1e-6)
    return ia, ib, overlap[ia, ib]


def _vertical_edge(network, first_index, second_index):
    first, second = network.rectangles[first_index], network.rectangles[second_index]
    ia, ib, overlap = _pairs(first.y1, first.dy, first.rows, second.y1, second.dy, second.rows)
    if len(ia) == 0:
        return
    sheet = network.sheet.metal[first.layer]
    distance = first.dx / 2 + second.dx / 2
    network.edges.append(Edge(
        first.layer, first_index, second_index, float(overlap.sum()),
        first.base + ia * first.columns + first.columns - 1, second.base + ib * second.columns,
        overlap / (sheet * distance),
        f"edge x={first.x2:.3f} between {first.label()} and {second.label()}"))


def _horizontal_edge(network, first_index, second_index):
    first, second = network.rectangles[first_index], network.rectangles[second_index]
    ia, ib, overlap = _pairs(first.x1, first.dx, first.columns, second.x1, second.dx, second.columns)
    if len(ia) == 0:
        return
    sheet = network.sheet.metal[first.layer]
    distance = first.dy / 2 + second.dy / 2
    network.edges.append(Edge(
        first.layer, first_index, second_index, float(overlap.sum()),
        first.base + (first.rows - 1) * first.columns + ia, second.base + ib,
        overlap / (sheet * distance),
        f"edge y={first.y2:.3f} between {first.label()} and {second.label()}"))


def cells_under(network, layer, box):
    """(nodes, overlap areas) of the cells of layer under box."""
    x1, y1, x2, y2 = box
    nodes, areas = [], []
    numbers, bounds = network.on_layer(layer)
    hit = (bounds[:, 2] > x1) & (bounds[:, 0] < x2) & (bounds[:, 3] > y1) & (bounds[:, 1] < y2)
    for number in numbers[hit]:
        rectangle = network.rectangles[number]
        xs = rectangle.x1 + rectangle.dx * np.arange(rectangle.columns + 1)
        ys = rectangle.y1 + rectangle.dy * np.arange(rectangle.rows + 1)
        width = np.clip(np.minimum(xs[1:], x2) - np.maximum(xs[:-1], x1), 0, None)
        height = np.clip(np.minimum(ys[1:], y2) - np.maximum(ys[:-1], y1), 0, None)
        area = height[:, None] * width[None, :]
        rows, columns = np.nonzero(area > 1e-9)
        nodes.extend(rectangle.base + rows * rectangle.columns + columns)
        areas.extend(area[rows, columns])
    return np.asarray(nodes, dtype=int), np.asarray(areas, dtype=float)


def locate(network, layer, box):
    """The cell of layer under the centre of box, else the one it overlaps most."""
    x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    numbers, bounds = network.on_layer(layer)
    hit = (bounds[:, 0] <= x) & (bounds[:, 2] >= x) & (bounds[:, 1] <= y) & (bounds[:, 3] >= y)
    for number in numbers[hit]:
        rectangle = network.rectangles[number]
        column = min(int((x - rectangle.x1) / rectangle.dx), rectangle.columns - 1)
        row = min(int((y - rectangle.y1) / rectangle.dy), rectangle.rows - 1)
        return rectangle.node(column, row)
    nodes, areas = cells_under(network, layer, box)
    if len(nodes) == 0:
        return None
    return int(nodes[np.argmax(areas)])


def matrix(network):
    """Conductance matrix of the mesh, every link and via."""
    rows, columns, values = [], [], []

    def link(a, b, g):
        rows.extend((a, b, a, b))
        columns.extend((a, b, b, a))
        values.extend((g, g, -g, -g))

    for rectangle in network.rectangles:
        sheet = network.sheet.metal[rectangle.layer]
        grid = rectangle.base + np.arange(rectangle.columns * rectangle.rows).reshape(rectangle.rows, rectangle.columns)
        across = rectangle.dy / (sheet * rectangle.dx)
        along = rectangle.dx / (sheet * rectangle.dy)
        for a, b, g in ((grid[:, :-1], grid[:, 1:], across), (grid[:-1, :], grid[1:, :], along)):
            a, b = a.ravel(), b.ravel()
            g = np.full(len(a), g)
            link(a, b, g)
    for edge in network.edges:
        link(edge.nodes_a, edge.nodes_b, edge.conductance)
    for via in network.vias:
        link(np.array([via.bottom]), np.array([via.top]), np.array([via.conductance]))
    if not rows:
        return sparse.csr_matrix((network.nodes, network.nodes))
    rows = np.concatenate([np.atleast_1d(part) for part in rows])
    columns = np.concatenate([np.atleast_1d(part) for part in columns])
    values = np.concatenate([np.atleast_1d(part) for part in values])
    return sparse.coo_matrix((values, (rows, columns)), shape=(network.nodes, network.nodes)).tocsr()


# ======================================================================
# Solve
# ======================================================================

@dataclass
class Solution:
    net: str
    network: Network
    volts: np.ndarray
    terminals: dict
    pin_current: float
    densities: list


def solve(net, shapes, currents, sheet=WORST):
    """Potentials and current densities of one net.

    shapes holds the net's rectangles by layer, its via cuts, pins and
    terminals as gridshapes writes them. currents maps (device, net) to
    the current in A that the device drives into the net.
    """
    network = build(net, shapes.get("layers", {}), shapes.get("vias", []), sheet)
    injected = np.zeros(network.nodes)
    terminals = {}
    for entry in shapes.get("terminals", []):
        key = (entry["device"], entry["net"])
        box = _box(entry.get("box"), f"{net} terminal of {entry['device']}")
        nodes, areas = cells_under(network, entry["layer"], box)
        if len(nodes) == 0:
            raise ValueError(f"{net}: the {entry['layer']} terminal of {entry['device']} at {box} lands on no metal of the net")
        part = terminals.setdefault(key, [[], []])
        part[0].append(nodes)
        part[1].append(areas)
    for key in currents:
        if key not in terminals:
            raise ValueError(f"{net}: a current is given for {key[0]}, which has no terminal on the net")
    for key, (nodes, areas) in terminals.items():
        if key not in currents:
            raise ValueError(f"{net}: no current for the terminal of {key[0]}")
        nodes, areas = np.concatenate(nodes), np.concatenate(areas)
        np.add.at(injected, nodes, currents[key] * areas / areas.sum())
        terminals[key] = np.unique(nodes)

    fixed = np.zeros(network.nodes, dtype=bool)
    for pin in shapes.get("pins", []):
        box = _box(pin.get("box"), f"{net} pin")
        nodes, _ = cells_under(network, pin["layer"], box)
        if len(nodes) == 0:
            raise ValueError(f"{net}: the pin at {box} on {pin['layer']} lands on no metal of the net")
        fixed[nodes] = True
    values = np.array(list(currents.values()), dtype=float)
    if not fixed.any():
        largest = float(np.max(np.abs(values))) if len(values) else 0.0
        if largest == 0.0 or abs(values.sum()) > UNPINNED_BALANCE * largest:
            raise ValueError(f"{net}: no pin, and its currents sum to {values.sum() * 1e3:.4g} mA"
                             f" against {largest * 1e3:.4g} mA")
        fixed[next(iter(terminals.values()))[0]] = True

    conductance = matrix(network)
    volts = _potentials(net, network, conductance, injected, fixed)
    pin_current = float(injected.sum())
    potentials = {key: float(volts[nodes].mean()) for key, nodes in terminals.items()}
    return Solution(net, network, volts, potentials, pin_current, densities(network, volts))


def island_box(network, members):
    """(x1, y1, x2, y2) and layers of the rectangles that hold the nodes of members."""
    boxes, layers = [], set()
    for rectangle in network.rectangles:
        if members[rectangle.base]:
            boxes.append((rectangle.x1, rectangle.y1, rectangle.x2, rectangle.y2))
            layers.add(rectangle.layer)
    x1, y1 = min(box[0] for box in boxes), min(box[1] for box in boxes)
    x2, y2 = max(box[2] for box in boxes), max(box[3] for box in boxes)
    return f"({x1:.3f},{y1:.3f};{x2:.3f},{y2:.3f}) on {', '.join(sorted(layers))}"


def _potentials(net, network, conductance, injected, fixed):
    # Every piece of the net's metal must reach its pin. A piece that
    # does not would hold no potential, and its shapes would be left out
    # of the drops and the densities without a word.
    parts, label = connected_components(conductance, directed=False)
    volts = np.full(network.nodes, np.nan)
    for part in range(parts):
        members = label == part
        if fixed[members].any():
            continue
        if np.any(injected[members] != 0):
            raise ValueError(f"{net}: metal that carries a terminal current has no path to the net's pin"
                             f" (island at {island_box(network, members)})")
        raise ValueError(f"{net}: an island of drawn metal at {island_box(network, members)} reaches no pin")
    volts[fixed] = 0.0
    free = ~fixed
    if free.any():
        index = np.nonzero(free)[0]
        reduced = conductance[index][:, index].tocsc()
        solved = spsolve(reduced, injected[index])
        if not np.all(np.isfinite(solved)):
            raise ValueError(f"{net}: the network has no finite solution")
        volts[index] = solved
    return volts


# ======================================================================
# Density
# ======================================================================

def densities(network, volts):
    """(ratio, current in A, description) of every element over 0.1 mA."""
    found = []
    sheet = network.sheet.metal
    for rectangle in network.rectangles:
        if np.isnan(volts[rectangle.base]):
            continue
        grid = volts[rectangle.base:rectangle.base + rectangle.columns * rectangle.rows]
        grid = grid.reshape(rectangle.rows, rectangle.columns)
        rating = METAL_RATING[rectangle.layer] * 1e-3
        resistance = sheet[rectangle.layer]
        if rectangle.columns > 1:
            current = np.abs((grid[:, :-1] - grid[:, 1:]).sum(axis=0)) * rectangle.dy / (resistance * rectangle.dx)
            height = rectangle.y2 - rectangle.y1
            worst = int(np.argmax(current))
            found.append((current[worst] / height / rating, float(current[worst]),
                          f"{rectangle.layer} rectangle {rectangle.label()} across x={rectangle.x1 + (worst + 1) * rectangle.dx:.3f}"))
        if rectangle.rows > 1:
            current = np.abs((grid[:-1, :] - grid[1:, :]).sum(axis=1)) * rectangle.dx / (resistance * rectangle.dy)
            width = rectangle.x2 - rectangle.x1
            worst = int(np.argmax(current))
            found.append((current[worst] / width / rating, float(current[worst]),
                          f"{rectangle.layer} rectangle {rectangle.label()} across y={rectangle.y1 + (worst + 1) * rectangle.dy:.3f}"))
    for edge in network.edges:
        drop = volts[edge.nodes_a] - volts[edge.nodes_b]
        if np.any(np.isnan(drop)):
            continue
        current = abs(float((drop * edge.conductance).sum()))
        found.append((current / edge.length / (METAL_RATING[edge.layer] * 1e-3), current, f"{edge.layer} {edge.where}"))
    for via in network.vias:
        drop = volts[via.bottom] - volts[via.top]
        if np.isnan(drop):
            continue
        current = abs(float(drop * via.conductance))
        box = ",".join(f"{value:.3f}" for value in via.box)
        found.append((current / (VIA_RATING[via.layer] * 1e-3), current, f"{via.layer} cut ({box})"))
    return [item for item in found if item[1] > COUNTED_MA * 1e-3]


def worst_density(solution):
    """(ratio, description) of the most loaded element, or (0, reason) when none carries 0.1 mA."""
    if not solution.densities:
        return 0.0, f"no element of {solution.net} carries over {COUNTED_MA:g} mA"
    ratio, _, where = max(solution.densities, key=lambda item: item[0])
    return float(ratio), where
