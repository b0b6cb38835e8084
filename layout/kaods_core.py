"""Draws kaods_core, the driver-and-doubler core, into build/layout/kaods_core.gds."""

import os
import sys

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path += [
    os.path.join(TECH, "libs.tech/klayout/python"),
    os.path.join(TECH, "libs.tech/klayout/python/pycell4klayout-api/source/python"),
]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCell library

KIT_GDS = os.path.join(TECH, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
OUTPUT = "build/layout/kaods_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut size, space across and along, and the larger of the two metal enclosures.
# Arrays past 3 by 3 need 0.29 um in one direction (Vn.b1).
CUT_RULES = {
    "Via1": (0.19, 0.29, 0.22, 0.05), "Via2": (0.19, 0.29, 0.22, 0.05),
    "Via3": (0.19, 0.29, 0.22, 0.05), "Via4": (0.19, 0.29, 0.22, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 1.06, 0.5),
}
TOP_SPACE = 1.64      # TopMetal1 space
GRID = 0.005

# unit npn13G2 cell, origin at the emitter centre
EMITTER = (-0.925, -0.785, 0.925, 0.77)
BASE_STRIP = (-0.975, -1.26, 0.975, -1.02)
COLLECTOR_STRIP = (-0.925, 1.01, 0.925, 1.25)
RING_HALF_WIDTH = 3.15
EMITTER_STACK = 2.0   # half width of a doubler unit's own emitter via stack
PITCH = 5.8           # neighbouring units share their substrate ring
ROWS = ("ABBAABBA", "BAABBAAB")
STUB = 0.3

# row centres that make the two rows share the ring band in the channel
DOUBLER_ROW = 2.88
DRIVER_ROW = 3.33

DOUBLER_LEFT = 0.0
DRIVER_LEFT = -101.0


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("kaods_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        kit = db.Layout()
        kit.read(KIT_GDS)
        self.npn = self.layout.create_cell("npn13G2")
        self.npn.copy_tree(kit.cell("npn13G2"))

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        text_layer = self.layout.layer(number, 25)
        self.top.shapes(text_layer).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def cuts(self, layer, x1, y1, x2, y2, margin=None):
        size, space_x, space_y, enclosure = CUT_RULES[layer]
        margin = enclosure if margin is None else margin
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch_x = size + space_x
        pitch_y = size + space_y
        columns = int((x2 - x1 - 2 * margin - size) / pitch_x + 1e-6) + 1
        rows = int((y2 - y1 - 2 * margin - size) / pitch_y + 1e-6) + 1
        if x2 - x1 - 2 * margin < size - 1e-6 or y2 - y1 - 2 * margin < size - 1e-6:
            raise ValueError(f"no room for {layer} in ({x1}, {y1}, {x2}, {y2})")
        left = snap((x1 + x2 - (columns - 1) * pitch_x - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * pitch_y - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch_x
                y = bottom + row * pitch_y
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

    def contacts(self, x1, y1, x2, y2):
        """Cont array on diffusion or poly, 0.07 um inside."""
        size, space = 0.16, 0.18
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = int((x2 - x1 - 0.14 - size) / (size + space) + 1e-6) + 1
        rows = int((y2 - y1 - 0.14 - size) / (size + space) + 1e-6) + 1
        left = snap((x1 + x2 - (columns - 1) * (size + space) - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * (size + space) - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.rect("Cont", x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, lower, upper, skip_lower=False):
        """Metal on every level from lower to upper with cuts between, all on one footprint."""
        first = METALS.index(lower)
        last = METALS.index(upper)
        for level in range(first, last + 1):
            if not (skip_lower and level == first):
                self.rect(METALS[level], x1, y1, x2, y2)
            if level < last:
                self.cuts(CUTS[level], x1, y1, x2, y2)

    def place(self, cell, x, y, mirror=False, angle=0):
        trans = db.DCplxTrans(1.0, angle, mirror, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit's PCell {name} did not draw")
        return cell

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def unit_box(box, x, y, mirror):
    x1, y1, x2, y2 = box
    if mirror:
        y1, y2 = -y2, -y1
    return (x + x1, y + y1, x + x2, y + y2)


def to_plane(d, x1, y1, x2, y2):
    """Via1 on a Metal1 strip, then a stack at least 1 um wide up to the ground plane."""
    d.cuts("Via1", x1, y1, x2, y2)
    middle = (x1 + x2) / 2
    half = max(0.5, (x2 - x1) / 2)
    d.stack(middle - half, y1, middle + half, y2, "Metal2", "Metal5")
    d.cuts("TopVia1", middle - half, y1, middle + half, y2, margin=0.1)


def ring_tap(d, x, y1, y2):
    """Contacts on a vertical substrate-ring segment, stacked up to the ground plane."""
    d.rect("Metal1", x - 0.25, y1, x + 0.25, y2)
    d.contacts(x - 0.25, y1, x + 0.25, y2)
    to_plane(d, x - 0.25, y1, x + 0.25, y2)


def stub_to(d, x, strip, bus):
    """Metal1 stub from a unit's strip to a Metal2 bus, with its via."""
    low = min(strip[1], bus[0])
    high = max(strip[3], bus[1])
    d.rect("Metal1", x - STUB / 2, low, x + STUB / 2, high)
    d.cuts("Via1", x - STUB / 2, bus[0], x + STUB / 2, bus[1])


def port(d, net, x, y):
    """Square pad on TopMetal2 over a stack from Metal2, labelled."""
    d.stack(x - 1.0, y - 1.0, x + 1.0, y + 1.0, "Metal2", "TopMetal2")
    d.label("TopMetal2", net, x, y)


def bus_to_port(d, net, bus, x, y):
    d.rect("Metal2", x - 1.0, bus[0], x + 1.0, bus[1])
    d.rect("Metal2", x - 1.0, y, x + 1.0, bus[0] if y > 0 else bus[1])
    port(d, net, x, y)


# doubler

def draw_doubler(d, left):
    """Doubler pair: bases on two buses in the channel, collectors on a comb outside."""
    xs = [left + PITCH * k for k in range(8)]
    upper, lower = (0.9, 1.3), (-1.3, -0.9)          # dbp, dbn
    rail = 1.0
    rail_inner = DOUBLER_ROW + 2.72                   # over the outer ring band
    right_end = xs[-1] + RING_HALF_WIDTH
    shift = 0.8                                       # the two rows' base stubs sit apart

    for row, pattern in enumerate(ROWS):
        mirror = row == 0
        side = 1 if row == 1 else -1
        y = side * DOUBLER_ROW
        for k, x in enumerate(xs):
            d.place(d.npn, x, y, mirror=mirror)

            # base stub into its bus
            bus = upper if pattern[k] == "A" else lower
            stub = x + side * shift
            stub_to(d, stub, unit_box(BASE_STRIP, x, y, mirror), bus)

            # collector finger up to the comb
            strip = unit_box(COLLECTOR_STRIP, x, y, mirror)
            outer = side * (rail_inner + rail)
            d.rect("Metal1", x - STUB / 2, strip[1], x + STUB / 2, strip[3])
            d.rect("Metal1", x - STUB / 2, strip[1] if side > 0 else strip[3], x + STUB / 2, outer)
            d.stack(x - 0.3, side * rail_inner, x + 0.3, outer, "Metal1", "Metal3", skip_lower=True)

            # emitter via stack into the ground plane, which encloses the top cuts widely
            _, ey1, _, ey2 = unit_box(EMITTER, x, y, mirror)
            d.stack(x - EMITTER_STACK, ey1, x + EMITTER_STACK, ey2, "Metal2", "Metal5")
            d.cuts("TopVia1", x - EMITTER_STACK, ey1, x + EMITTER_STACK, ey2, margin=0.1)

    # base buses, open at the left for the T1 secondary
    for bus in (upper, lower):
        d.rect("Metal2", left - 8.0, bus[0], xs[-1] + 1.0, bus[1])

    # comb spines and trunk
    trunk = (right_end + 1.2, right_end + 2.2)
    for side in (1, -1):
        d.rect("Metal3", xs[0] - 0.5, side * rail_inner, trunk[1], side * (rail_inner + rail))
    d.rect("Metal3", trunk[0], -(rail_inner + rail), trunk[1], rail_inner + rail)

    # substrate contacts on the end rings, clear of the buses
    for x in (xs[0] - 2.9, xs[-1] + 2.9):
        for side in (1, -1):
            ring_tap(d, x, side * 1.8, side * (DOUBLER_ROW + 1.5))

    plane = (xs[0] - 3.8, -(rail_inner - 0.7), right_end + 0.65, rail_inner - 0.7)
    d.rect("TopMetal1", *plane)
    return {"buses": (upper, lower), "trunk": trunk, "plane": plane}


# driver

def draw_driver(d, left):
    """Driver pair: collectors on two buses in the channel, bases on rails outside."""
    xs = [left + PITCH * k for k in range(8)]
    upper, lower = (0.9, 1.5), (-1.5, -0.9)          # dcp, dcn
    near, far = (4.9, 5.2), (6.7, 7.0)               # base rails above the top row
    shift = 0.75                                      # the two rows' collector stubs sit apart
    right_end = xs[-1] + RING_HALF_WIDTH

    for row, pattern in enumerate(ROWS):
        mirror = row == 1
        side = 1 if row == 1 else -1
        y = side * DRIVER_ROW
        for k, x in enumerate(xs):
            d.place(d.npn, x, y, mirror=mirror)
            positive = pattern[k] == "A"

            # collector stub into its bus
            bus = upper if positive else lower
            stub = x + side * shift
            stub_to(d, stub, unit_box(COLLECTOR_STRIP, x, y, mirror), bus)

            # base stub out to its rail; bp is the near rail on top, bn below
            rail = near if positive == (side > 0) else far
            rail = rail if side > 0 else (-rail[1], -rail[0])
            stub_to(d, x, unit_box(BASE_STRIP, x, y, mirror), rail)

    # collector buses, open at the right for the T1 primary
    for bus in (upper, lower):
        d.rect("Metal2", xs[0] - 1.0, bus[0], right_end + 6.0, bus[1])

    # base rails, run left to the verticals that join top and bottom
    bp_x, bn_x = left - 4.0, left - 5.5
    for side in (1, -1):
        for rail, to in ((near, bp_x if side > 0 else bn_x), (far, bn_x if side > 0 else bp_x)):
            y1, y2 = (rail if side > 0 else (-rail[1], -rail[0]))
            d.rect("Metal2", to - 0.2, y1, xs[-1] + 0.5, y2)
            d.cuts("Via2", to - 0.2, y1, to + 0.2, y2, margin=0.005)

    # emitter straps, one a row, run left into the tail's drains
    straps = []
    for side in (1, -1):
        _, y1, _, y2 = unit_box(EMITTER, 0.0, side * DRIVER_ROW, side > 0)
        straps.append((y1, y2))
        d.rect("Metal2", left - 10.0, y1, xs[-1] + 0.925, y2)

    # substrate contacts on the end rings
    ring_tap(d, xs[0] - 2.9, -2.0, 2.0)
    for side in (1, -1):
        ring_tap(d, xs[-1] + 2.9, side * 1.8, side * 4.0)

    return {"buses": (upper, lower), "straps": straps, "bp_x": bp_x, "bn_x": bn_x,
            "right_end": right_end, "rails": (near, far)}


# tail

def draw_tail(d, right, straps):
    """Tail device: drains on the emitter straps above and below, sources on a gnd bus between."""
    fingers = 40
    nmos = d.pcell("nmos", {"w": "400u", "l": "0.26u", "ng": str(fingers)})
    width = 0.64 * fingers + 0.3
    left = right - width
    d.place(nmos, left, -5.0)

    for k in range(fingers + 1):
        x = left + 0.07 + 0.64 * k + 0.08
        if k % 2:
            for y1, y2 in straps:
                d.rect("Metal1", x - 0.145, y1, x + 0.145, y2)
                d.cuts("Via1", x - 0.145, y1, x + 0.145, y2)
        else:
            d.rect("Metal1", x - 0.145, -1.5, x + 0.145, 1.5)
            d.cuts("Via1", x - 0.145, -1.5, x + 0.145, 1.5)
    for y1, y2 in straps:
        d.rect("Metal2", left, y1, right, y2)

    # source bus up to the plane
    d.stack(left, -1.5, right, 1.5, "Metal2", "TopMetal1")

    # gate bar along the top
    d.rect("GatPoly", left + 0.34, 5.18, left + 0.64 * (fingers - 1) + 0.6, 5.6)
    d.contacts(left + 0.34, 5.23, left + 0.64 * (fingers - 1) + 0.6, 5.6)
    d.rect("Metal1", left + 0.3, 5.28, left + 0.64 * (fingers - 1) + 0.64, 5.55)
    d.label("Metal1", "gtail", left + width / 2, 5.4)

    # body ties on both sides
    tap = d.pcell("ptap1", {"w": "1u", "l": "9u"})
    for x in (left - 1.6, right + 0.6):
        d.place(tap, x, -4.5)
        to_plane(d, x + 0.1, -1.5, x + 0.9, 1.5)
    return left


# common-mode snubber

def draw_snubber(d, tail_left, straps):
    """RC from et to gnd left of the tail: the straps end on a vertical, the cap's top plate is gnd."""
    x = tail_left - 3.0
    top = max(y2 for _, y2 in straps)
    for y1, y2 in straps:
        d.rect("Metal2", x - 0.3, y1, tail_left, y2)
    d.rect("Metal2", x - 0.3, -top, x + 0.3, top)

    # resistor lying along the axis, right head on the vertical
    right = x - 1.2
    d.place(d.pcell("rsil", {"w": "4u", "l": "8u"}), right, -2.0, angle=90)
    d.rect("Metal1", right + 0.07, -1.0, x + 0.3, 1.0)
    d.cuts("Via1", x - 0.3, -1.0, x + 0.3, 1.0)

    # left head down to the cap's bottom plate
    stack = (right - 10.5, right - 9.0)
    d.rect("Metal1", stack[0], -1.0, right - 8.07, 1.0)
    d.stack(stack[0], -1.0, stack[1], 1.0, "Metal1", "Metal5")
    cap_x = stack[0] - 1.0 - 20.6
    d.place(d.pcell("cmim", {"w": "20u", "l": "20u"}), cap_x, -10.0)
    d.rect("Metal5", cap_x + 20.0, -1.0, stack[1], 1.0)
    d.rect("TopMetal1", cap_x - 0.6, -10.6, tail_left - 2.5, 10.6)
    return cap_x - 0.6


# input network

def draw_input(d, side, anchor, node_x, vcc_y):
    """Coupling cap, base stopper and base feed of one side, mirrored about the axis."""
    port_net = "inp" if side > 0 else "inn"

    def rect(layer, x1, y1, x2, y2):
        d.rect(layer, x1, side * y1, x2, side * y2)

    def stack(x1, y1, x2, y2, lower, upper):
        d.stack(x1, min(side * y1, side * y2), x2, max(side * y1, side * y2), lower, upper)

    def place(cell, x, y):
        d.place(cell, x, side * y, mirror=side < 0)

    # coupling cap, top plate is the input
    cx = anchor - 16.5
    place(d.pcell("cmim", {"w": "6.3u", "l": "6.3u"}), cx, 9.0)
    d.label("TopMetal1", port_net, cx + 3.15, side * 12.15)

    # bottom plate out to the stopper
    rect("Metal5", cx + 6.9, 9.3, cx + 8.4, 10.3)
    stack(cx + 7.4, 9.3, cx + 8.4, 10.3, "Metal1", "Metal5")

    # base stopper, bottom head on the cap, top head on the base node
    sx = cx + 9.0
    place(d.pcell("rsil", {"w": "2u", "l": "4u"}), sx, 10.0)
    rect("Metal1", cx + 7.4, 9.67, sx + 1.98, 9.93)

    # base feed from vcc
    fx = sx + 3.2
    place(d.pcell("rppd", {"w": "0.5u", "l": "6u"}), fx, 10.5)

    # base node: stopper top and feed bottom, over to the vertical
    rect("Metal1", sx + 0.02, 14.07, sx + 2.6, 14.33)
    rect("Metal1", sx + 2.3, 10.07, sx + 2.6, 14.33)
    rect("Metal1", sx + 2.3, 9.8, node_x + 0.3, 10.35)
    stack(node_x - 0.3, 9.8, node_x + 0.3, 10.35, "Metal1", "Metal3")

    # feed top to the vcc rail
    rect("Metal1", fx - 0.1, 16.63, fx + 0.6, vcc_y + 0.5)
    stack(fx - 0.1, vcc_y, fx + 0.6, vcc_y + 0.5, "Metal1", "Metal3")
    return cx


def main():
    d = Drawing()
    doubler = draw_doubler(d, DOUBLER_LEFT)
    driver = draw_driver(d, DRIVER_LEFT)
    tail_left = draw_tail(d, driver["bn_x"] - 3.0, driver["straps"])
    snubber_left = draw_snubber(d, tail_left, driver["straps"])

    # base verticals from rail to rail and on to the input networks
    near, far = driver["rails"]
    bp_x, bn_x = driver["bp_x"], driver["bn_x"]
    d.rect("Metal3", bp_x - 0.2, -far[1], bp_x + 0.2, 10.35)
    d.rect("Metal3", bn_x - 0.2, -10.35, bn_x + 0.2, far[1])
    vcc_y = 17.5
    anchor = min(bp_x, bn_x)
    input_left = min(draw_input(d, 1, anchor, bp_x, vcc_y), draw_input(d, -1, anchor, bn_x, vcc_y))

    # vcc rails above and below, joined at the far left
    vcc_left = min(snubber_left, input_left) - 3.0
    d.rect("Metal3", vcc_left, -vcc_y - 1.0, bn_x + 1.0, -vcc_y)
    d.rect("Metal3", vcc_left, -vcc_y - 1.0, vcc_left + 1.0, vcc_y + 1.0)
    d.label("Metal3", "vcc", vcc_left + 0.5, 0.0)

    # T1 primary ports
    primary_x = driver["right_end"] + 3.0 + 1.0
    bus_to_port(d, "dcp", driver["buses"][0], primary_x, 2.0)
    bus_to_port(d, "dcn", driver["buses"][1], primary_x, -2.0)

    # centre-tap bypasses on one shared gnd bottom plate
    big = {"w": "20u", "l": "20u"}
    feed_cap_x = primary_x + 1.0 + 0.6 + 0.3 + 0.6
    tap_cap_x = feed_cap_x + 20.0 + TOP_SPACE
    d.place(d.pcell("cmim", big), feed_cap_x, -10.0)
    d.place(d.pcell("cmim", big), tap_cap_x, -10.0)
    d.rect("Metal5", feed_cap_x - 0.6, -13.6, tap_cap_x + 20.6, 10.6)
    d.cuts("TopVia1", feed_cap_x - 0.6, -13.6, tap_cap_x + 20.6, -11.2)
    d.label("TopMetal1", "vfeed", feed_cap_x + 10.0, 0.0)
    d.label("TopMetal1", "dbct", tap_cap_x + 10.0, 0.0)

    # primary feed resistor from vcc into a tab on the vfeed plate
    feed_x = feed_cap_x + 8.0
    d.rect("TopMetal1", feed_x, 9.0, feed_x + 4.0, 13.4)
    d.stack(feed_x + 1.0, 11.2, feed_x + 3.0, 12.9, "Metal1", "Metal5")
    d.cuts("TopVia1", feed_x + 1.0, 11.2, feed_x + 3.0, 12.9, margin=0.1)
    d.place(d.pcell("rsil", {"w": "4u", "l": "3.2u"}), feed_x, 14.0)
    d.rect("Metal1", feed_x + 1.0, 12.9, feed_x + 3.0, 13.93)
    d.rect("Metal1", feed_x + 0.02, 17.27, feed_x + 3.98, vcc_y + 1.0)
    d.stack(feed_x + 0.02, vcc_y, feed_x + 3.98, vcc_y + 1.0, "Metal1", "Metal3")
    d.rect("Metal3", vcc_left, vcc_y, feed_x + 3.98, vcc_y + 1.0)

    # T1 secondary ports
    secondary_x = DOUBLER_LEFT - 7.0
    bus_to_port(d, "dbp", doubler["buses"][0], secondary_x, 2.0)
    bus_to_port(d, "dbn", doubler["buses"][1], secondary_x, -2.0)

    # out port on TopMetal2, right of the plane
    x = doubler["plane"][2] + TOP_SPACE + 1.0
    d.rect("Metal3", doubler["trunk"][0], -1.0, x + 1.0, 1.0)
    d.stack(x - 1.0, -1.0, x + 1.0, 1.0, "Metal3", "TopMetal2")
    d.label("TopMetal2", "out", x, 0.0)

    # ground plane: tail and driver, the strip under the caps, the doubler
    drive_plane_right = primary_x - 1.0 - TOP_SPACE
    d.rect("TopMetal1", tail_left - 2.5, -6.8, drive_plane_right, 6.8)
    d.rect("TopMetal1", drive_plane_right - 3.0, -14.0, drive_plane_right, -6.8)
    d.rect("TopMetal1", drive_plane_right - 3.0, -14.0, doubler["plane"][0] + 2.0, -11.2)
    d.rect("TopMetal1", doubler["plane"][0], -14.0, doubler["plane"][0] + 2.0, doubler["plane"][1])
    d.label("TopMetal1", "gnd", doubler["plane"][2] - 1.0, 0.0)

    d.write(OUTPUT)


if __name__ == "__main__":
    main()
