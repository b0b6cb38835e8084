"""Common centroid of the drawn core's driver and doubler pairs, traced in the built GDS."""

import os
import xml.etree.ElementTree as ElementTree
from collections import namedtuple
from pathlib import Path

import klayout.db as db

TOP_CELL = "kaods_core"
UNIT_CELL = "npn13G2"
GRID = 0.005  # um, the kit's drawing grid
SPREAD_TOLERANCE = 1e-3  # um2, far below one grid step of one unit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# bus: pair, the unit terminal that reaches it (the kit cell's pin label), side
BUSES = {
    "dcp": ("driver", "C", "p"),
    "dcn": ("driver", "C", "n"),
    "dbp": ("doubler", "B", "p"),
    "dbn": ("doubler", "B", "n"),
}
PAIRS = ("driver", "doubler")
SIDES = ("p", "n")

Unit = namedtuple("Unit", "pair side x y mirrored")


class CentroidError(Exception):
    pass


def kit_layers(pdk_root=None):
    """Layer name (Metal1.drawing, TEXT.drawing, ...) to (layer, datatype), from the kit's layer properties."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CentroidError("PDK_ROOT is not set, so the kit's layer table can't be read")
    path = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        raise CentroidError(f"{path} is missing")

    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            layers[name] = (int(number), int(datatype))
    return layers


def layer_spec(layers, name):
    if name not in layers:
        raise CentroidError(f"the kit's layer table has no {name}")
    return layers[name]


def terminal_points(layout, cell, layers):
    """Centre of each labelled Metal1 pin of the unit cell, in the cell's own coordinates."""
    pins = layout.layer(*layer_spec(layers, "Metal1.pin"))
    texts = layout.layer(*layer_spec(layers, "TEXT.drawing"))
    boxes = [shape.dbbox().transformed(it.dtrans())
             for it in cell.begin_shapes_rec(pins) for shape in [it.shape()] if shape.is_box()]

    points = {}
    for it in cell.begin_shapes_rec(texts):
        shape = it.shape()
        if not shape.is_text():
            continue
        where = it.dtrans() * db.DPoint(shape.dtext.x, shape.dtext.y)
        for box in boxes:
            if box.contains(where):
                points[shape.dtext.string] = box.center()

    missing = sorted({terminal for _, terminal, _ in BUSES.values()} - set(points))
    if missing:
        raise CentroidError(f"the {UNIT_CELL} cell has no Metal1 pin labelled {', '.join(missing)}")
    return points


def extract_nets(layout, top, layers):
    """Nets through the metal and via layers alone, named by the top cell's metal labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    metals, labels = [], []
    for name in METALS:
        metals.append(l2n.make_layer(layout.layer(*layer_spec(layers, f"{name}.drawing")), name))
        labels.append(layout.layer(*layer_spec(layers, f"{name}.text")))
    cuts = [l2n.make_layer(layout.layer(*layer_spec(layers, f"{name}.drawing")), name) for name in CUTS]

    for level, metal in enumerate(metals):
        l2n.connect(metal)
        if level < len(cuts):
            l2n.connect(metal, cuts[level])
            l2n.connect(cuts[level], metals[level + 1])
    l2n.extract_netlist()

    # a label names the net under its origin on its own metal
    names = {}
    for metal, label in zip(metals, labels):
        for shape in top.shapes(label).each():
            if not shape.is_text():
                continue
            net = l2n.probe_net(metal, db.DPoint(shape.dtext.x, shape.dtext.y))
            if net is not None:
                names.setdefault(net_key(net), set()).add(shape.dtext.string)
    return l2n, metals[0], names


def net_key(net):
    return net.circuit().cell_index, net.cluster_id


def trace(gds):
    """Every npn13G2 unit of both pairs, with its side from the bus that its terminal reaches."""
    gds = Path(gds)
    if not gds.is_file():
        raise CentroidError(f"{gds} is missing: run `make build` first")

    layers = kit_layers()
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(TOP_CELL)
    unit_cell = layout.cell(UNIT_CELL)
    for name, cell in ((TOP_CELL, top), (UNIT_CELL, unit_cell)):
        if cell is None:
            raise CentroidError(f"{gds} has no {name} cell")

    points = terminal_points(layout, unit_cell, layers)
    l2n, metal1, names = extract_nets(layout, top, layers)

    units = []
    found = top.begin_instances_rec()
    while not found.at_end():
        if found.inst_cell().cell_index() == unit_cell.cell_index():
            trans = found.dtrans() * found.inst_dtrans()
            units.append(classify(trans, points, l2n, metal1, names))
        found.next()

    for pair in PAIRS:
        if not any(unit.pair == pair for unit in units):
            raise CentroidError(f"no {pair} unit reaches its buses in {gds}")
    return units


def classify(trans, points, l2n, metal1, names):
    """A unit's pair and side from the buses that its terminals reach."""
    reached = {}
    for terminal in sorted(set(points)):
        net = l2n.probe_net(metal1, trans * points[terminal])
        reached[terminal] = names.get(net_key(net), set()) if net is not None else set()

    buses = sorted(bus for bus, (_, terminal, _) in BUSES.items() if bus in reached.get(terminal, set()))
    where = f"{UNIT_CELL} at ({trans.disp.x:.3f}, {trans.disp.y:.3f})"
    if not buses:
        raise CentroidError(f"{where} reaches none of {', '.join(BUSES)}")
    if len(buses) > 1:
        raise CentroidError(f"{where} reaches {' and '.join(buses)}")

    pair, _, side = BUSES[buses[0]]
    return Unit(pair, side, round(trans.disp.x, 6), round(trans.disp.y, 6), trans.is_mirror())


def mean(values):
    return round(sum(values) / len(values), 6) + 0.0 if values else None


def spread(values, centre):
    return round(sum((value - centre) ** 2 for value in values) / len(values), 6) + 0.0 if values else None


def summary(units):
    """Count, centroid, spread and mirrored count of each side of each pair.
    The spread is the mean squared distance from the whole pair's centroid."""
    table = {}
    for pair in PAIRS:
        for side in SIDES:
            group = [unit for unit in units if unit.pair == pair and unit.side == side]
            whole = [unit for unit in units if unit.pair == pair]
            centre_x = mean([unit.x for unit in whole]) or 0.0
            centre_y = mean([unit.y for unit in whole]) or 0.0
            table[pair, side] = {
                "count": len(group),
                "x": mean([unit.x for unit in group]),
                "y": mean([unit.y for unit in group]),
                "spread_x": spread([unit.x for unit in group], centre_x),
                "spread_y": spread([unit.y for unit in group], centre_y),
                "mirrored": sum(unit.mirrored for unit in group),
            }
    return table


def faults(units):
    """What breaks the common centroid of each pair, empty when both hold."""
    table = summary(units)
    found = []
    for pair in PAIRS:
        p, n = table[pair, "p"], table[pair, "n"]
        if p["count"] == 0 or n["count"] == 0:
            found.append(f"{pair}: a side without units ({p['count']} p, {n['count']} n)")
            continue
        if p["count"] != n["count"]:
            found.append(f"{pair}: {p['count']} units on p against {n['count']} on n")
        for axis in ("x", "y"):
            if abs(p[axis] - n[axis]) >= GRID:
                found.append(f"{pair}: centroid {axis} {p[axis]:.4f} um on p against {n[axis]:.4f} um on n")

        # Equal spreads keep a quadratic gradient off the pair as well. Two rows
        # drawn alike keep both centroids but put one side's units further out.
        for axis in ("x", "y"):
            key = f"spread_{axis}"
            if abs(p[key] - n[key]) >= SPREAD_TOLERANCE:
                found.append(f"{pair}: spread {axis} {p[key]:.4f} um2 on p against {n[key]:.4f} um2 on n")
        if p["mirrored"] != n["mirrored"]:
            found.append(f"{pair}: {p['mirrored']} mirrored units on p against {n['mirrored']} on n")
    return found
