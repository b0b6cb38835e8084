"""R and L of the doubler's emitter return from the drawn geometry, added to the extracted core."""

import csv
import json
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

GDS = "build/layout/kaods_core.gds"
CONFIG = "signoff/kaods_core.toml"
DECK = "benches/core.sp"
POST = "benches/core_post.py"
FOLDER = "build/emitter_return"
NETWORK = os.path.join(FOLDER, "network.json")
LIMIT_DB = 1.0

# high-end corner resistances of the kit's Magic extraction rules: ohm per cut, ohm per square
CUT_OHMS = {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0}
TOP_METAL1_OHMS = 0.021

# kit metal stack (z of bottom and thickness, um): Metal1 1.04/0.42, TopMetal1 6.43/2.0
STACK_HEIGHT = (6.43 + 1.0) - (1.04 + 0.21)
TOP_METAL1_THICKNESS = 2.0

MU0_OVER_4PI = 1e-7

USAGE = """usage:
    emitter_return.py                      geometry to build/emitter_return/ and its configuration
    emitter_return.py --bench              the command bench that signoff runs
    emitter_return.py --compare REF NEW    pout of two core runs, failing past 1 dB"""


def filament_mutual(length, distance):
    """Mutual inductance (H) of two parallel filaments of equal length side by side (m)."""
    ratio = length / distance
    return 2 * MU0_OVER_4PI * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def bar_inductance(length, width, thickness, pieces=24):
    """Partial self-inductance (H) of a straight bar with uniform current, from a filament grid (m)."""
    long_side, short_side = max(width, thickness), min(width, thickness)
    count = max(1, round(pieces * short_side / long_side))
    step_long, step_short = long_side / pieces, short_side / count
    points = np.array([((i + 0.5) * step_long, (j + 0.5) * step_short)
                       for i in range(pieces) for j in range(count)])
    gmd = 0.2235 * (step_long + step_short)
    total = 0.0
    for i, point in enumerate(points):
        distances = np.hypot(points[:, 0] - point[0], points[:, 1] - point[1])
        distances[i] = gmd
        ratio = length / distances
        total += np.sum(2 * MU0_OVER_4PI * length * (np.arcsinh(ratio) - np.sqrt(1 + 1 / ratio ** 2) + 1 / ratio))
    return total / len(points) ** 2


def geometry():
    """Doubler units, their stack cut counts, the plane width and the gnd label, from the GDS."""
    import klayout.db as db
    import kaods_core as drawn

    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    if top is None or top.name != "kaods_core":
        raise SystemExit(f"{GDS} has no kaods_core top cell")

    units = []
    for instance in top.each_inst():
        if instance.cell.name == "npn13G2":
            shift = instance.dcplx_trans.disp
            units.append((round(shift.x, 3), round(shift.y, 3), instance.dcplx_trans.is_mirror()))
    expected = [(round(drawn.DOUBLER_LEFT + drawn.PITCH * k, 3), side * drawn.DOUBLER_ROW)
                for k in range(8) for side in (1, -1)]
    doubler = [u for u in units if (u[0], u[1]) in expected]
    if len(doubler) != 16:
        raise SystemExit(f"found {len(doubler)} doubler units in {GDS}, not 16")

    counts = {}
    for name in CUT_OHMS:
        index = layout.find_layer(*drawn.LAYERS[name])
        if index is None:
            raise SystemExit(f"no {name} in {GDS}")
        region = db.Region(top.begin_shapes_rec(index))
        for x, y, mirror in doubler:
            x1, y1, x2, y2 = drawn.unit_box(drawn.EMITTER, x, y, mirror)
            if name != "Via1":
                x1, x2 = x - drawn.EMITTER_STACK, x + drawn.EMITTER_STACK
            inside = region.inside(db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu)))
            counts.setdefault((x, y), {})[name] = inside.count()
    for unit, found in counts.items():
        missing = [name for name, number in found.items() if number == 0]
        if missing:
            raise SystemExit(f"unit at {unit} has no {', '.join(missing)} in its emitter stack")

    # plane height over the doubler and the gnd label
    plane = db.Region(top.begin_shapes_rec(layout.find_layer(*drawn.LAYERS["TopMetal1"]))).merged()
    first = min(u[0] for u in doubler)
    last = max(u[0] for u in doubler)
    cut = plane & db.Region(db.DBox(first, -20, last, 20).to_itype(layout.dbu))
    height = cut.bbox().height() * layout.dbu

    label = None
    text_layer = layout.find_layer(drawn.LAYERS["TopMetal1"][0], 25)
    for shape in top.shapes(text_layer).each():
        if shape.is_text() and shape.text_string == "gnd":
            label = shape.dtext
    if label is None:
        raise SystemExit(f"no gnd label on TopMetal1 in {GDS}")

    _, y1, _, y2 = drawn.EMITTER
    return {"units": doubler, "counts": counts, "plane_height": height, "port_x": label.x,
            "stack_width": 2 * drawn.EMITTER_STACK, "stack_depth": y2 - y1}


def network(shape):
    """R and L of every via stack and of the plane ladder."""
    units = sorted(shape["units"])
    columns = sorted({u[0] for u in units})
    counts = shape["counts"]

    stacks = {}
    for x, y, _ in units:
        found = counts[(x, y)]
        stacks[f"{x},{y}"] = sum(CUT_OHMS[name] / found[name] for name in CUT_OHMS)
    stack_l = bar_inductance(STACK_HEIGHT * 1e-6, shape["stack_width"] * 1e-6, shape["stack_depth"] * 1e-6)

    mutual = {}
    for a in units:
        for b in units:
            if a < b:
                distance = math.hypot(a[0] - b[0], a[1] - b[1]) * 1e-6
                mutual[f"{a[0]},{a[1]}/{b[0]},{b[1]}"] = filament_mutual(STACK_HEIGHT * 1e-6, distance)

    width = shape["plane_height"] * 1e-6
    thickness = TOP_METAL1_THICKNESS * 1e-6
    port = shape["port_x"]
    reach = [port - x for x in columns]
    if min(reach) <= 0:
        raise SystemExit("the gnd label is not past the doubler's last column")
    # each piece takes the growth of the whole run to the label, so that the mutual inductance
    # between pieces in line is kept
    whole = [bar_inductance(r * 1e-6, width, thickness) for r in reach]
    segments = []
    for k, x in enumerate(columns):
        following = columns[k + 1] if k + 1 < len(columns) else port
        inductance = whole[k] - (whole[k + 1] if k + 1 < len(columns) else 0.0)
        resistance = TOP_METAL1_OHMS * (following - x) / shape["plane_height"]
        segments.append((x, resistance, inductance))
    return {"stacks": stacks, "stack_l": stack_l, "mutual": mutual, "segments": segments,
            "columns": columns, "units": [[x, y] for x, y, _ in units]}


def add_return(net, text):
    """The extracted core with every doubler emitter on its own stack into the plane ladder."""
    columns = net["columns"]
    queue = {"dbp": list(columns), "dbn": list(columns)}
    placed = {"dbp": [], "dbn": []}
    inside = False
    end = None
    body = []
    for line in text.splitlines():
        fields = line.split()
        if line.lower().startswith(".subckt kaods_core "):
            inside = True
        elif line.lower().startswith(".ends") and inside:
            inside = False
            end = len(body)
        elif inside and len(fields) >= 6 and fields[0][0] in "Xx" and fields[5].lower() == "npn13g2" \
                and fields[1] == "out":
            base = fields[2]
            if not queue.get(base):
                raise SystemExit(f"unexpected doubler unit in the netlist: {line}")
            name = fields[0].lower()
            fields[3] = f"er_{name}"
            line = " ".join(fields)
            placed[base].append((name, queue[base].pop(0)))
        body.append(line)
    found = sum(len(units) for units in placed.values())
    if end is None or found != 16:
        raise SystemExit(f"found {found} doubler units in the netlist's kaods_core, not 16")
    body[end:end] = network_lines(net, placed)
    return "\n".join(body) + "\n"


def network_lines(net, placed):
    lines = ["* doubler emitter return from the drawn geometry (layout/emitter_return.py)"]
    columns = net["columns"]

    # each side has one unit in every column, so a side's units fill the columns in any order
    free = {x: sorted(y for (ux, y) in net["units"] if ux == x) for x in columns}
    inductor = {}
    for side in ("dbp", "dbn"):
        for name, column in placed[side]:
            y = free[column].pop(0)
            ohms = net["stacks"][f"{column},{y}"]
            lines.append(f"Rer_{name} er_{name} em_{name} {ohms:.4g}")
            lines.append(f"Ler_{name} em_{name} pl_{columns.index(column)} {net['stack_l']:.4g}")
            inductor[f"{column},{y}"] = f"Ler_{name}"
    for pair, value in net["mutual"].items():
        first, second = pair.split("/")
        lines.append(f"K{inductor[first][3:]}{inductor[second][3:]} {inductor[first]} {inductor[second]} "
                     f"{value / net['stack_l']:.4g}")

    # plane ladder to the gnd label
    for k, (_, resistance, inductance) in enumerate(net["segments"]):
        after = f"pl_{k + 1}" if k + 1 < len(net["segments"]) else "gnd"
        lines.append(f"Rpl_{k} pl_{k} pm_{k} {resistance:.4g}")
        lines.append(f"Lpl_{k} pm_{k} {after} {inductance:.4g}")
    return lines


def bench():
    """Core deck on signoff's netlist with the return added; prints the core post script's figures.

    signoff refuses inductors in an extracted netlist, so the network goes in here, on the
    netlist that signoff hands the command bench. ngspice finds signoff's .spiceinit through
    SPICE_USERINIT_DIR.
    """
    folder = os.environ["SIGNOFF_DIR"]
    with open(NETWORK) as handle:
        net = json.load(handle)
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = add_return(net, handle.read())
    with open(os.path.join(folder, "cells_return.spice"), "w") as handle:
        handle.write(cells)

    with open(DECK) as handle:
        title, rest = handle.read().split("\n", 1)
    root = os.getcwd()
    deck = "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        ".include cells_return.spice",
        rest.replace("$ROOT", root),
    ])
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)

    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if done.returncode != 0 or "interrupted" in text or not os.path.isfile(os.path.join(folder, "core.raw")):
        raise SystemExit(f"ngspice failed in {folder} (see run.log)")

    post = subprocess.run([sys.executable, POST], capture_output=True, text=True)
    sys.stdout.write(post.stdout)
    if post.returncode != 0:
        sys.stderr.write(post.stderr)
        raise SystemExit(f"{POST} failed")


def write_config(source, target):
    with open(source) as handle:
        text = handle.read()
    text = text.split("\n# Planted fault")[0].split("\n[[fault]]")[0]
    deck = f'[[bench]]\nname = "core"\ndeck = "{DECK}"\npost = "python3 {POST}"\n'
    if deck not in text:
        raise SystemExit(f"no core bench in {source}")
    command = ('[[bench]]\nname = "core"\ncommand = "python3 layout/emitter_return.py --bench"\n'
               'cell = "kaods_core"\nminutes = 10\n')
    text = text.replace(deck, command)
    text = "# generated by layout/emitter_return.py: the core with its emitter return, outside CI\n" + text
    with open(target, "w") as handle:
        handle.write(text.rstrip("\n") + "\n")


def pout(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise SystemExit(f"no figures at {path}")
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "pout":
                return float(row["value"]), row["where"]
    raise SystemExit(f"no pout row in {path}")


def compare(reference, changed):
    base, corner = pout(reference)
    value, other = pout(changed)
    if corner != other:
        raise SystemExit(f"the runs are at {corner} and {other}")
    difference = value - base
    print(f"pout_extracted_dbm = {base:.4g}")
    print(f"pout_emitter_return_dbm = {value:.4g}")
    print(f"pout_change_db = {difference:.4g}  ({corner})")
    if abs(difference) > LIMIT_DB:
        raise SystemExit(f"the emitter return moves pout by {difference:.2f} dB, more than {LIMIT_DB} dB")


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--compare":
        compare(sys.argv[2], sys.argv[3])
        return
    if len(sys.argv) == 2 and sys.argv[1] == "--bench":
        bench()
        return
    if len(sys.argv) != 1:
        raise SystemExit(USAGE)

    shape = geometry()
    net = network(shape)
    os.makedirs(FOLDER, exist_ok=True)
    with open(NETWORK, "w") as handle:
        json.dump(net, handle, indent=1)
    write_config(CONFIG, os.path.join(FOLDER, "kaods_core.toml"))

    per_unit = list(net["stacks"].values())
    plane_l = sum(s[2] for s in net["segments"])
    plane_r = sum(s[1] for s in net["segments"])
    print(f"stack_ohm = {min(per_unit):.4g} to {max(per_unit):.4g} a unit")
    print(f"stack_ph = {net['stack_l'] * 1e12:.4g} a unit, mutual to the nearest {max(net['mutual'].values()) * 1e12:.4g}")
    print(f"plane_ohm = {plane_r:.4g} and plane_ph = {plane_l * 1e12:.4g} from the first column to the gnd label")
    print(f"plane height {shape['plane_height']:.3g} um, label at x = {shape['port_x']:.4g} um")
    print(f"wrote {NETWORK} and {FOLDER}/kaods_core.toml")


if __name__ == "__main__":
    main()
