# errfreefold core cells from the kit's PCells, run by make layout under klayout -zz

import math
import os
import re
from collections import Counter

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
ITF = os.path.join(KIT, "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")

GRID = 0.005

# drawing, pin and text datatypes of the routing layers
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
VIA = {1: 19, 2: 29, 3: 49, 4: 66}
POLY = (5, 0)
CONT = (6, 0)
THICK_OXIDE = (44, 0)
TOP_VIA = (125, 0)
TOP_METAL = (126, 0)

VIA_SIZE = 0.19
VIA_SPACE = 0.22
# arrays of more than three rows and three columns (V1.b1 to V4.b1)
VIA_ARRAY_SPACE = 0.29
VIA_ENCLOSURE = 0.05

def snap(value):
    return round(round(value / GRID) * GRID, 4)


def kit_resistance():
    """Sheet resistance of each metal and resistance of each via, typical, from the kit's ITF."""
    text = open(ITF).read()
    sheet = {}
    for name, rpsq in re.findall(r"CONDUCTOR\s+Metal(\d)\s*\{[^}]*RPSQ=([0-9.]+)", text):
        sheet[int(name)] = float(rpsq)
    via = {}
    for name, rpv in re.findall(r"VIA\s+Via(\d)\s*\{[^}]*RPV=([0-9.]+)", text):
        via[int(name)] = float(rpv)
    # poly contact as ohm um2, because the rppd PCell draws its contact row as one bar
    found = re.search(r"VIA\s+Cont\s*\{[^}]*AREA=([0-9.]+)\s+RPV=([0-9.]+)", text)
    if sorted(sheet) != [1, 2, 3, 4, 5] or sorted(via) != [1, 2, 3, 4] or not found:
        raise RuntimeError(f"{ITF}: metal, via or contact resistance missing")
    via["cont"] = float(found.group(1)) * float(found.group(2))
    return sheet, via


class Drawing:
    """One cell under construction, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.wires = {}
        self.ladder = None

    def layer(self, number, datatype=0):
        return self.layout.layer(number, datatype)

    def box(self, spec, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(*spec)).insert(box)
        return box

    def metal(self, level, x1, y1, x2, y2):
        return self.box((METAL[level], 0), x1, y1, x2, y2)

    def place(self, pcell, params, x, y, rotation=0):
        master = self.layout.create_cell(pcell, "SG13_dev", params)
        if master is None:
            raise RuntimeError(f"PCell {pcell} not found: is KLAYOUT_PATH on the kit's klayout folder?")
        trans = db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(master.cell_index(), trans))

    def vias(self, bottom, top, x1, y1, x2, y2):
        """Via arrays from metal bottom to metal top filling the box, with metal on every level.

        Returns the number of vias a level."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))

        def fit(pitch):
            columns = max(1, int((x2 - x1 - 2 * VIA_ENCLOSURE - VIA_SIZE) / pitch + 1e-6) + 1)
            rows = max(1, int((y2 - y1 - 2 * VIA_ENCLOSURE - VIA_SIZE) / pitch + 1e-6) + 1)
            return columns, rows

        pitch = VIA_SIZE + VIA_SPACE
        columns, rows = fit(pitch)
        if columns > 3 and rows > 3:
            pitch = VIA_SIZE + VIA_ARRAY_SPACE
            columns, rows = fit(pitch)
        x0 = snap((x1 + x2) / 2 - (columns - 1) * pitch / 2 - VIA_SIZE / 2)
        y0 = snap((y1 + y2) / 2 - (rows - 1) * pitch / 2 - VIA_SIZE / 2)
        for level in range(bottom, top + 1):
            self.metal(level, x1, y1, x2, y2)
        for level in range(bottom, top):
            for i in range(columns):
                for j in range(rows):
                    x = round(x0 + i * pitch, 4)
                    y = round(y0 + j * pitch, 4)
                    self.box((VIA[level], 0), x, y, x + VIA_SIZE, y + VIA_SIZE)
        return columns * rows

    def port(self, level, net, x1, y1, x2, y2):
        box = self.metal(level, x1, y1, x2, y2)
        self.box((METAL[level], 2), x1, y1, x2, y2)
        text = db.DText(net, db.DTrans(box.center().x, box.center().y))
        self.cell.shapes(self.layer(METAL[level], 25)).insert(text)

    def wire(self, name, level, x1, y1, x2, y2, along):
        """A metal run whose resistance is reported: along is 'x' or 'y', the direction of current.

        name is (kind, net), such as ("strap", "f2p")."""
        box = self.metal(level, x1, y1, x2, y2)
        length, width = (box.width(), box.height()) if along == "x" else (box.height(), box.width())
        self.wires.setdefault(name, []).append(("metal", level, length, width))

    def via_group(self, name, bottom, top, x1, y1, x2, y2):
        count = self.vias(bottom, top, x1, y1, x2, y2)
        for level in range(bottom, top):
            self.wires.setdefault(name, []).append(("via", level, count))



def resistance(parts, sheet, via):
    total = 0.0
    for part in parts:
        if part[0] == "metal":
            _, level, length, width = part
            total += sheet[level] * length / width
        else:
            _, level, count = part
            total += via[level] / count
    return total


# npn13G2 Nx=1 pins, from the PCell, relative to its origin
NPN_PITCH = 6.6
NPN_COLLECTOR = (-0.925, 1.01, 0.925, 1.25)
NPN_BASE = (-0.975, -1.26, 0.975, -1.02)

# sg13_hv_nmos w=10u l=1u ng=2 unit sink
SINK = {"w": "10u", "l": "1u", "ng": "2"}
SINK_PITCH = 3.8
SINK_SOURCES = (0.07, 2.83)
SINK_DRAIN = 1.45
SINK_STRIP = 0.16
SINK_GATES = ((0.34, 1.34), (1.72, 2.72))
SINK_HEIGHT = 5.0

# common-centroid order of a matched pair's eight units: A is the P side, B the N side
CENTROID_ORDER = "ABBABAAB"

# the preamp's sixteen units in two rows, the second the complement of the first
PREAMP_ROWS = (CENTROID_ORDER, "BAABABBA")
PREAMP_ROW_PITCH = 12.0

# Miller neutralization cap_cmim w=l=2.6u: MIM square from the PCell origin, its top plate
# inset by 0.04 um and its Metal5 bottom plate grown by 0.6 um
MIM_SIDE = 2.6
MIM_PLATE = 0.6
MIM_TOP_INSET = 0.04
TOP_VIA_SIZE = 0.42


def unit_x(index, count=8, pitch=NPN_PITCH):
    return (index - (count - 1) / 2) * pitch


def row_order(per_side):
    """One row of a pair's units, the eight-unit order repeated.

    Each repeat has both centroids at its own middle, and the row is its own mirror image
    with A and B exchanged, so that each side has one of the two units at the row ends."""
    half = len(CENTROID_ORDER) // 2
    if per_side % half:
        raise RuntimeError(f"a pair of {per_side} units a side does not fill rows of {CENTROID_ORDER}")
    return CENTROID_ORDER * (per_side // half)


def crossed_buses(draw, nets, y_near, y_far, x_left, x_right, width=0.5, gap=1.2):
    """Two M3 buses that swap height at x = 0, so P and N see the same wiring.

    nets[0] runs at y_near on the left and y_far on the right, on Metal3 through the crossing;
    nets[1] the other way, crossing on Metal4. Returns a function giving a net's bus y at x."""
    half = width / 2
    first, second = nets
    draw.metal(3, x_left, y_near - half, half, y_near + half)
    draw.metal(3, -half, min(y_near, y_far) - half, half, max(y_near, y_far) + half)
    draw.metal(3, -half, y_far - half, x_right, y_far + half)
    draw.metal(3, x_left, y_far - half, -gap + half, y_far + half)
    draw.metal(3, gap - half, y_near - half, x_right, y_near + half)
    draw.vias(3, 4, -gap - half, y_far - half, -gap + half, y_far + half)
    draw.vias(3, 4, gap - half, y_near - half, gap + half, y_near + half)
    draw.metal(4, -gap - half, min(y_near, y_far) - half, -gap + half, max(y_near, y_far) + half)
    draw.metal(4, -gap - half, y_near - half, gap + half, y_near + half)

    def bus_y(net, x):
        left = x < 0
        if net == first:
            return y_near if left else y_far
        if net == second:
            return y_far if left else y_near
        raise KeyError(net)

    return bus_y


def stub(draw, x, y_pin, y_bus, width=0.3, landing=0.9):
    """M2 riser from a pin landing at y_pin to a Metal3 bus at y_bus, with its Via2 row.

    A single via is 9 ohm in this kit, so the landing is wide enough for two or more."""
    half = width / 2
    end = y_bus + (0.25 if y_bus > y_pin else -0.25)
    draw.metal(2, x - half, y_pin, x + half, end)
    draw.vias(2, 3, x - landing / 2, y_bus - 0.25, x + landing / 2, y_bus + 0.25)


def draw_preamp(layout):
    """Sixteen units in two rows of eight, the second row the complement of the first.

    Each row has its own crossed buses, and the rows are joined at the ends of the buses, the
    P nets (outp, inp) on the left and the N nets on the right. A Miller cap stands beyond each
    end of the rows, so that the whole cell is its own mirror image with P and N exchanged."""
    draw = Drawing(layout, "efold_preamp")
    nets = {"A": ("outn", "inp"), "B": ("outp", "inn")}
    span = unit_x(7) + 2.0
    row_y = [-r * PREAMP_ROW_PITCH for r in range(len(PREAMP_ROWS))]

    # input pair rows, collectors above and bases below each row
    buses = []
    for order, y in zip(PREAMP_ROWS, row_y):
        collector_y = crossed_buses(draw, ("outp", "outn"), y + 3.0, y + 5.0, -span, span)
        base_y = crossed_buses(draw, ("inp", "inn"), y - 3.0, y - 5.0, -span, span)
        buses.append((collector_y, base_y))
        for index, side in enumerate(order):
            x = unit_x(index)
            draw.place("npn13G2", {"Nx": 1}, x, y)
            collector, base = nets[side]
            c = NPN_COLLECTOR
            b = NPN_BASE
            draw.vias(1, 2, x + c[0], y + c[1] + 0.02, x + c[2], y + c[3] - 0.02)
            draw.vias(1, 2, x + b[0], y + b[1] + 0.02, x + b[2], y + b[3] - 0.02)
            stub(draw, x, y + c[1] + 0.02, collector_y(collector, x))
            stub(draw, x, y + b[3] - 0.02, base_y(base, x))
        draw.metal(2, unit_x(0), y - 0.3, unit_x(7), y + 0.3)

    # emitter bars joined by the tail riser on the axis
    tail_y = row_y[-1] - 6.0
    draw.metal(2, -0.5, tail_y - 0.25, 0.5, row_y[0])

    def bus_at(row, net, x):
        collector_y, base_y = buses[row]
        return (collector_y if net.startswith("out") else base_y)(net, x)

    # row ends: a Metal4 riser a net, the base riser nearer the row
    cap_y = (row_y[0] + row_y[-1]) / 2
    for sign, collector, base in ((-1, "outp", "inp"), (1, "outn", "inn")):
        for net, offset in ((base, 1.0), (collector, 2.5)):
            xj = sign * (span + offset)
            ends = [bus_at(row, net, sign * span) for row in range(len(buses))]
            for y in ends:
                draw.metal(3, sign * span, y - 0.25, xj, y + 0.25)
                draw.vias(3, 4, xj - 0.5, y - 0.5, xj + 0.5, y + 0.5)
            draw.metal(4, xj - 0.5, min(ends) - 0.5, xj + 0.5, max(ends) + 0.5)

        # Miller cap: bottom plate onto the collector riser, top plate over Metal5 to the base riser
        mim = span + 2.5 + MIM_PLATE + 0.1
        x0 = mim if sign > 0 else -mim - MIM_SIDE
        draw.place("cmim", {"w": f"{MIM_SIDE:g}u", "l": f"{MIM_SIDE:g}u"}, x0, cap_y - MIM_SIDE / 2)
        plate_top = MIM_SIDE / 2 + MIM_PLATE
        draw.metal(5, sign * (span + 2.0), cap_y - plate_top, sign * mim, cap_y + plate_top)
        draw.vias(4, 5, sign * (span + 2.0), cap_y - 1.5, sign * (span + 3.0), cap_y + 1.5)
        draw.vias(4, 5, sign * (span + 0.5), cap_y - 1.0, sign * (span + 1.5), cap_y + 1.0)
        half = TOP_VIA_SIZE / 2
        for yv in (cap_y - 2 * half, cap_y + 2 * half):
            xv = sign * (span + 1.0)
            draw.box(TOP_VIA, xv - half, yv - half, xv + half, yv + half)
        top_half = MIM_SIDE / 2 - MIM_TOP_INSET
        draw.box(TOP_METAL, sign * (span + 0.3), cap_y - top_half, sign * (mim + 1.0), cap_y + top_half)

    # tail sink, five units of 100 uA
    sink_y = tail_y - 1.0 - SINK_HEIGHT - 0.8
    count = 5
    origins = [(k - (count - 1) / 2) * SINK_PITCH - 1.53 for k in range(count)]
    for x0 in origins:
        draw.place("nmosHV", SINK, x0, sink_y)
        draw_sink_wiring(draw, x0, sink_y, tail_y)
    left = origins[0]
    right = origins[-1] + 3.06
    draw.metal(2, left + SINK_DRAIN - 0.05, tail_y - 0.25, right - 3.06 + SINK_DRAIN + 0.21, tail_y + 0.25)
    gate_y = sink_y + SINK_HEIGHT + 0.2
    draw.metal(1, left + 0.34, gate_y, right + 1.6, gate_y + 0.26)
    draw.box(THICK_OXIDE, left - 0.27, sink_y - 0.52, right + 0.27, sink_y + SINK_HEIGHT + 0.52)
    vss_y = sink_y - 0.9
    draw.metal(1, left - 1.0, vss_y - 0.3, right + 1.0, vss_y + 0.3)

    # substrate ties under the sinks
    ties = 4
    for k in range(ties):
        x = left + (right - left) * (k + 0.5) / ties - 0.5
        draw.place("ptap1", {"w": "1u", "l": "1u"}, x, vss_y - 1.6)
        draw.metal(1, x + 0.08, vss_y - 1.0, x + 0.92, vss_y)

    # loads over the first row, mirrored about the axis
    load = {"w": "2u", "l": "3.3u"}
    load_y = 6.8
    for net, x in (("outp", -6.6), ("outn", 6.6)):
        draw.place("rppd", load, x - 1.0, load_y)
        draw.vias(1, 2, x - 0.96, load_y - 0.41, x + 0.96, load_y - 0.15)
        stub(draw, x, load_y - 0.41, bus_at(0, net, x), landing=1.92)
        draw.vias(1, 3, x - 0.96, load_y + 3.45, x + 0.96, load_y + 3.71)
    draw.metal(3, -7.56, load_y + 3.45, 7.56, load_y + 3.71)

    # ports on Metal3, at the ends of the first row's buses
    def bus_port(net, sign):
        y = bus_at(0, net, sign * span)
        draw.port(3, net, sign * span, y - 0.25, sign * (span - 1.0), y + 0.25)

    draw.port(3, "vcc", -1.0, load_y + 3.45, 1.0, load_y + 3.71)
    bus_port("outp", -1)
    bus_port("outn", 1)
    bus_port("inp", -1)
    bus_port("inn", 1)
    draw.vias(1, 3, right + 0.6, gate_y, right + 1.6, gate_y + 0.26)
    draw.port(3, "nb", right + 0.6, gate_y, right + 1.6, gate_y + 0.26)
    draw.vias(1, 3, left - 1.0, vss_y - 0.3, left + 1.0, vss_y + 0.3)
    draw.port(3, "vss", left - 1.0, vss_y - 0.3, left + 1.0, vss_y + 0.3)
    return draw


def draw_sink_wiring(draw, x0, y0, tail_y):
    """Gate contact, drain to the tail bus and sources to the vss bar of one sink unit."""
    # gate contacts over a poly strip joining both fingers
    strip_y = y0 + SINK_HEIGHT + 0.18
    draw.box(POLY, x0 + SINK_GATES[0][0], strip_y, x0 + SINK_GATES[1][1], strip_y + 0.3)
    for g1, g2 in SINK_GATES:
        xc = x0 + (g1 + g2) / 2
        draw.box(CONT, xc - 0.08, strip_y + 0.07, xc + 0.08, strip_y + 0.23)

    # drain up to the tail
    xd = x0 + SINK_DRAIN + SINK_STRIP / 2
    draw.vias(1, 2, xd - 0.13, y0 + 0.3, xd + 0.13, y0 + SINK_HEIGHT - 0.3)
    draw.metal(2, xd - 0.13, y0 + 0.3, xd + 0.13, tail_y + 0.25)

    # sources down to the vss bar
    for xs in SINK_SOURCES:
        draw.metal(1, x0 + xs, y0 - 0.9, x0 + xs + SINK_STRIP, y0 + 0.2)


# ring segment, rppd w=2u l=4.35u: pads' contact rows lie 0.28 um outside the body
SEGMENT = {"w": "2u", "l": "4.35u"}
SEGMENT_LENGTH = 4.35
PAD_WIDTH = 1.96
PAD_ROW = 0.28
# one strap's length between contact rows: the column gap and the stacking gap are both this
STRAP_LENGTH = 3.0
TAP_LENGTH = 2.0
TAP_WIDTH = 1.8


def draw_interp(layout):
    """Eight segments in two columns of four, so that the ring's 180 degree turn maps P onto N.

    Left column from the bottom: r0 (ap-f2p), r1 (f2p-bp), r2 (bp-f0n), r3 (f0n-an); the right
    column from the top: r4 (an-f2n), r5 (f2n-bn), r6 (bn-f0p), r7 (f0p-ap). Each junction is one
    Metal1 strap of the same length and width between contact rows, with its tap in the middle."""
    draw = Drawing(layout, "efold_interp")
    pitch = SEGMENT_LENGTH + 2 * PAD_ROW + STRAP_LENGTH
    column = STRAP_LENGTH / 2
    top = 3 * pitch + SEGMENT_LENGTH
    for k in range(4):
        draw.place("rppd", SEGMENT, -column - 1.0, k * pitch)
        draw.place("rppd", SEGMENT, column - 1.0, k * pitch)

    # column straps, taps outwards
    junctions = {"left": ["f2p", "bp", "f0n"], "right": ["f0p", "bn", "f2n"]}
    ports = {}
    for side, sign in (("left", -1), ("right", 1)):
        xc = sign * column
        for k, net in enumerate(junctions[side]):
            y1 = k * pitch + SEGMENT_LENGTH + 0.13
            y2 = (k + 1) * pitch - 0.13
            yc = (y1 + y2) / 2
            draw.wire(("strap", net), 1, xc - PAD_WIDTH / 2, yc - STRAP_LENGTH / 2, xc + PAD_WIDTH / 2, yc + STRAP_LENGTH / 2, "y")
            draw.metal(1, xc - PAD_WIDTH / 2, y1, xc + PAD_WIDTH / 2, y2)
            edge = xc + sign * PAD_WIDTH / 2
            ports[net] = tap(draw, net, edge, yc, sign, "x")

    # turn straps, extending away from the ring
    for net, y_pad, sign in (("an", top + PAD_ROW, 1), ("ap", -PAD_ROW, -1)):
        y_inner = y_pad - sign * 0.15
        draw.wire(("strap", net), 1, -column, y_inner, column, y_inner + sign * PAD_WIDTH, "x")
        draw.metal(1, -column - PAD_WIDTH / 2, y_inner, column + PAD_WIDTH / 2, y_inner + sign * PAD_WIDTH)
        ports[net] = tap(draw, net, y_inner + sign * PAD_WIDTH, 0.0, sign, "y")

    # taps f1 and f3 through the 10 ohm straps of the schematic
    strap = {"w": "20u", "l": "0.5u"}
    for net, outer, sign in (("ap", "f1p", -1), ("an", "f1n", 1)):
        x, y = ports[net]
        y_body = y + sign * 1.6 + (0 if sign > 0 else -0.5)
        draw.place("rppd", strap, -10.0, y_body)
        near = y_body - 0.43 if sign > 0 else y_body + 0.5 + 0.13
        far = y_body + 0.5 + 0.13 if sign > 0 else y_body - 0.43
        draw.metal(2, x - TAP_WIDTH / 2, y, x + TAP_WIDTH / 2, near + 0.15)
        draw.vias(1, 2, x - TAP_WIDTH / 2, near, x + TAP_WIDTH / 2, near + 0.3)
        draw.vias(1, 3, -sign * 7.0 - 2.0, far, -sign * 7.0 + 2.0, far + 0.3)
        draw.port(3, outer, -sign * 7.0 - 2.0, far, -sign * 7.0 + 2.0, far + 0.3)
    for net, outer, sign in (("bp", "f3p", -1), ("bn", "f3n", 1)):
        x, y = ports[net]
        x_body = x + sign * 1.6 + (0.5 if sign > 0 else 0)
        draw.place("rppd", strap, x_body, y - 10.0, rotation=90)
        near = x_body + 0.13 if sign < 0 else x_body - 0.5 - 0.43
        far = x_body - 0.5 - 0.43 if sign < 0 else x_body + 0.13
        draw.metal(2, x, y - TAP_WIDTH / 2, near + 0.15, y + TAP_WIDTH / 2)
        draw.vias(1, 2, near, y - TAP_WIDTH / 2, near + 0.3, y + TAP_WIDTH / 2)
        draw.vias(1, 3, far, y - sign * 7.0 - 2.0, far + 0.3, y - sign * 7.0 + 2.0)
        draw.port(3, outer, far, y - sign * 7.0 - 2.0, far + 0.3, y - sign * 7.0 + 2.0)

    # substrate tie for the resistors' bulk
    x, y = -13.0, ports["ap"][1] - 3.0
    draw.place("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, y - 0.5)
    draw.vias(1, 3, x - 0.42, y - 0.42, x + 0.42, y + 0.42)
    draw.port(3, "vss", x - 0.42, y - 0.42, x + 0.42, y + 0.42)
    return draw


def tap(draw, net, edge, center, sign, along):
    """Via1 group on a strap, a Metal2 run and a Via2 group to the net's port on Metal3.

    Every tap is drawn alike: edge is the strap's outer edge, sign the direction away from the ring."""
    name = ("tap", net)
    inner = edge - sign * 1.1
    outer = edge + sign * TAP_LENGTH
    half = TAP_WIDTH / 2
    if along == "x":
        draw.via_group(name, 1, 2, inner, center - half, inner + sign * 1.0, center + half)
        draw.wire(name, 2, inner + sign * 0.5, center - half, outer + sign * 0.5, center + half, "x")
        draw.via_group(name, 2, 3, outer, center - half, outer + sign * 1.0, center + half)
        draw.port(3, net, outer, center - half, outer + sign * 1.0, center + half)
        return outer + sign * 1.0, center
    draw.via_group(name, 1, 2, center - half, inner, center + half, inner + sign * 1.0)
    draw.wire(name, 2, center - half, inner + sign * 0.5, center + half, outer + sign * 0.5, "y")
    draw.via_group(name, 2, 3, center - half, outer, center + half, outer + sign * 1.0)
    draw.port(3, net, center - half, outer, center + half, outer + sign * 1.0)
    return center, outer + sign * 1.0


# efold_fold: rows of matched pairs between two ladders that run in opposite directions,
# so that the taps p(k) and n(last - k) of every pair sit at the same height

SCHEMATIC = globals().get("schematic", "cells/efold_fold.spice")

ROW_PITCH = 12.0

# Columns, as the distance from the axis on the left; the right side is their mirror image.
# The tail devices start TAIL_GAP beyond the ends of the row's buses, each row end has its
# substrate tie TAIL_TIE beyond its last device, and the trunks follow the longest tail.
TAIL_GAP = 2.5
TAIL_TIE = 1.4
TRUNK_CLEARANCE = 2.0
NB_STEP = 1.6
OUTPUT_STEPS = (2.1, 4.1)
# tap columns, one for each distance from the middle tap, then the ladder
JOG_STEP = 6.05
JOG_PITCH = 2.5
LADDER_STEP = 1.55
LADDER_WIDTH = 40.0
# vcc and vcasq trunks beyond the ladder, and the ladder cascode emitters at the cell edge
EDGE_STEP = 2.0

# ladder segments stacked with their pSD and EXTBlock 0.31 um apart, so that a strap is
# short and the tap's own wiring, not the strap, sets its capacitance
LADDER_PITCH = 2.7
# ladder-end devices beyond the end straps
LADDER_END_GAP = 5.3

# output stage: each cascode with its bleed resistor outwards of it, and the half height
# of the vss plane
CASCODE_FIRST = 5.0
CASCODE_PITCH = 15.0
BLEED_OFFSET = 7.5
PLANE_HALF = 31.0

# emitter pitch of an npn13G2 of several emitters, whose pins span the emitters
NPN_EMITTER_PITCH = 1.85

# tail devices turned so that their fingers run along the row: drain on the row's axis,
# sources 1.38 um above and below it, gates between
TAIL_SOURCE = 1.38
TAIL_GATES = ((-1.19, -0.19), (0.19, 1.19))
TAIL_LINK = 0.66
TAIL_OXIDE = (0.52, 1.8)
TAIL_GATE_LINE = (-1.05, -0.75)


def read_subckt(path, name):
    """Ports and instances (name, nodes, model, params) of one subcircuit in a SPICE file."""
    lines = []
    for raw in open(path).read().splitlines():
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            body.append((words[0].lower(), plain[:-1], plain[-1], params))
    if ports is None:
        raise RuntimeError(f"{path}: no subcircuit {name}")
    return ports, body


def fold_plan(path=SCHEMATIC):
    """The folder's structure as the drawing needs it, read from its schematic."""
    ports, body = read_subckt(path, "efold_fold")
    npn = [item for item in body if item[2] == "npn13G2"]
    nmos = [item for item in body if item[2] == "sg13_hv_nmos"]
    rppd = [item for item in body if item[2] == "rppd"]

    def one(items, what):
        if len(items) != 1:
            raise RuntimeError(f"efold_fold: expected one {what}, found {len(items)}")
        return items[0]

    def ladder(port):
        follower = one([q for q in npn if q[1][1] == port], f"follower on {port}")
        taps = [follower[1][2]]
        while True:
            following = [r for r in rppd if r[1][0] == taps[-1]]
            if not following:
                break
            segment = one(following, f"segment from {taps[-1]}")
            plan.setdefault("segment", {"w": segment[3]["w"], "l": segment[3]["l"]})
            taps.append(segment[1][1])
        cascode = one([q for q in npn if q[1][0] == taps[-1]], f"cascode under {taps[-1]}")
        if cascode[1][2] not in ports:
            raise RuntimeError(f"efold_fold: emitter {cascode[1][2]} of {cascode[0]} is not a port")
        return {"follower": follower, "taps": taps, "cascode": cascode}

    plan = {"ports": ports}
    plan["p"], plan["n"] = ladder("inp"), ladder("inn")
    if plan["segment"]["w"] != f"{LADDER_WIDTH:g}u":
        raise RuntimeError(f"efold_fold: ladder segments {plan['segment']['w']} wide, drawn for {LADDER_WIDTH:g}u")
    p_taps, n_taps = plan["p"]["taps"], plan["n"]["taps"]
    if len(p_taps) != len(n_taps):
        raise RuntimeError("efold_fold: ladders of unequal length")
    last = len(p_taps) - 1

    units = [q for q in npn if q[3].get("nx") == "1" and q[1][1] in p_taps + n_taps]
    pairs = {}
    for name, (collector, base, emitter, _), _, _ in units:
        pairs.setdefault(emitter, {"p": [], "n": []})
        side = "p" if base in p_taps else "n"
        pairs[emitter][side].append((name, collector, base))
    per_side = {len(side) for sides in pairs.values() for side in sides.values()}
    if len(per_side) != 1:
        raise RuntimeError(f"efold_fold: pairs of unequal sides ({sorted(per_side)} units)")
    plan["per_side"] = per_side.pop()

    # The tail unit is the device size found on the most tails, and every unit is drawn as one
    # finger of its whole width. Any other device on a pair's emitter is a bleed, drawn as one
    # finger as well.
    def size(device):
        params = device[3]
        if params.get("l") != "1u":
            raise RuntimeError(f"efold_fold: {device[0]} has l={params.get('l')}, drawn for 1u")
        return params["w"], params.get("ng", "1")

    tails = {emitter: [m for m in nmos if m[1][0] == emitter] for emitter in pairs}
    found = Counter(kind for devices in tails.values() for kind in {size(m) for m in devices})
    ranked = found.most_common(2)
    if not ranked or (len(ranked) > 1 and ranked[0][1] == ranked[1][1]):
        raise RuntimeError(f"efold_fold: no tail unit size common to most pairs ({dict(found)})")
    unit = ranked[0][0]
    plan["tail_finger"] = float(unit[0][:-1])

    rows = []
    for emitter, sides in pairs.items():
        p_base = {base for _, _, base in sides["p"]}
        n_base = {base for _, _, base in sides["n"]}
        p_collector = {collector for _, collector, _ in sides["p"]}
        n_collector = {collector for _, collector, _ in sides["n"]}
        if len(p_base | p_collector) != 2 or len(n_base | n_collector) != 2:
            raise RuntimeError(f"efold_fold: units of one side of {emitter} differ")
        k, j = p_taps.index(p_base.pop()), n_taps.index(n_base.pop())
        if j != last - k:
            raise RuntimeError(f"efold_fold: pair on {emitter} takes p{k} with n{j}, not at one height")
        # the units are split between the row's ends, and bleeds go to the left end
        units, bleeds = 0, []
        for device in tails[emitter]:
            count = int(device[3].get("m", "1"))
            if size(device) == unit:
                units += count
            else:
                bleeds += [float(device[3]["w"][:-1])] * count
        if units % 2:
            raise RuntimeError(f"efold_fold: tail of {emitter} has an odd unit count")
        if not units and not bleeds:
            raise RuntimeError(f"efold_fold: pair on {emitter} has no tail")
        rows.append({"emitter": emitter, "tap": k, "p_collector": p_collector.pop(),
                     "n_collector": n_collector.pop(), "tail_units": units, "bleeds": bleeds})
    rows.sort(key=lambda row: (row["tap"], row["emitter"]))
    plan["rows"] = rows

    cascodes = {}
    for row in rows:
        for net in (row["p_collector"], row["n_collector"]):
            if net not in cascodes:
                cascode = one([q for q in npn if q[1][2] == net], f"cascode on {net}")
                load = one([r for r in rppd if r[1][1] == cascode[1][0]], f"load on {cascode[1][0]}")
                cascodes[net] = {"output": cascode[1][0], "base": cascode[1][1], "nx": int(cascode[3]["nx"]),
                                 "load": {"w": load[3]["w"], "l": load[3]["l"]}, "bleed": None}
                bleeds = [r for r in rppd if r[1][1] == net]
                if bleeds:
                    bleed = one(bleeds, f"bleed resistor on {net}")
                    if bleed[1][0] != load[1][0]:
                        raise RuntimeError(f"efold_fold: bleed {bleed[0]} hangs from {bleed[1][0]}, not from the loads' supply")
                    cascodes[net]["bleed"] = {"w": bleed[3]["w"], "l": bleed[3]["l"]}
    if len({str(c["bleed"]) for c in cascodes.values()}) != 1:
        raise RuntimeError("efold_fold: the folder outputs have unlike bleed resistors")
    plan["cascodes"] = cascodes
    return plan


def tail_cell(layout, devices):
    """sg13_hv_nmos devices in line along a row end, in their own cell.

    devices is a list of (finger, fingers) with one or two fingers each, turned so that the
    fingers run along x. The drain lies on y = 0 under the row's emitter bar and the sources at
    +-TAIL_SOURCE, the upper one for a single finger. Poly links join the gates from one device
    to the next, and the gate contacts sit on the link beyond the last one. The origin is at
    the inner end of the first active. Returns the cell and the far end of the last active."""
    name = "efold_tail_" + "_".join(f"{fingers}x{finger:g}" for finger, fingers in devices)
    x = 0.0
    draw = None if layout.cell(name) else Drawing(layout, name)
    for index, (finger, fingers) in enumerate(devices):
        if fingers not in (1, 2):
            raise RuntimeError(f"efold_fold: a tail device of {fingers} fingers")
        gates = TAIL_GATES[2 - fingers:]
        end = x + finger
        if draw:
            draw.place("nmosHV", {"w": f"{finger * fingers:g}u", "l": "1u", "ng": str(fingers)}, x, 1.53, rotation=-90)
            draw.vias(1, 2, x + 0.3, -0.13, end - 0.3, 0.13)
            for level in (TAIL_SOURCE, -TAIL_SOURCE)[:fingers]:
                draw.vias(1, 2, x + 0.3, level - 0.13, end - 0.3, level + 0.13)
            following = TAIL_GATES[2 - devices[index + 1][1]:] if index + 1 < len(devices) else ()
            reach = [y for gate in (*gates, *following) for y in gate]
            draw.box(POLY, end + 0.18, min(reach), end + 0.48, max(reach))
        x = end + TAIL_LINK
    if draw is None:
        return layout.cell(name), end

    # gate contacts on the last link, and Metal1 down to the gate line
    for low, high in gates:
        middle = (low + high) / 2
        draw.box(CONT, end + 0.25, middle - 0.08, end + 0.41, middle + 0.08)
    draw.metal(1, end + 0.2, TAIL_GATE_LINE[0], end + 0.46, gates[-1][1] - 0.37)
    draw.box(THICK_OXIDE, -TAIL_OXIDE[0], -TAIL_OXIDE[1], end + TAIL_OXIDE[0], TAIL_OXIDE[1])
    return draw.cell, end


def npn_pins(nx, xc, y, turned):
    """Emitter, collector and base boxes of an npn13G2 placed with its emitters centred on xc."""
    half = NPN_EMITTER_PITCH * nx / 2
    base_half = half + 0.05
    sign = -1 if turned else 1
    emitter = (xc - half, y - 0.785 if not turned else y - 0.77, xc + half, y + 0.77 if not turned else y + 0.785)
    collector = (xc - half, y + sign * 1.02, xc + half, y + sign * 1.46)
    base = (xc - base_half, y - sign * 1.02, xc + base_half, y - sign * 1.26)
    return emitter, collector, base


def place_npn(draw, nx, xc, y, turned):
    offset = (nx - 1) * NPN_EMITTER_PITCH / 2
    if turned:
        draw.place("npn13G2", {"Nx": nx}, xc + offset, y, rotation=180)
    else:
        draw.place("npn13G2", {"Nx": nx}, xc - offset, y)
    return npn_pins(nx, xc, y, turned)


def pin_vias(draw, box):
    """Via1 row on a collector or base strip, inset as on the unit transistors."""
    x1, y1, x2, y2 = box
    y1, y2 = sorted((y1, y2))
    draw.vias(1, 2, x1, y1 + 0.02, x2, y2 - 0.02)
    return x1, y1 + 0.02, x2, y2 - 0.02


def draw_fold(layout):
    """Folder rows in common-centroid order between the two ladders, mirrored about x = 0.

    Every pair is one row of its units, A (P side) and B (N side) in row_order, with its tail
    split between the two row ends. The P ladder runs up on the left and the N ladder down on
    the right, so p(k) and n(last - k) face each other across the row that uses them. Folder
    outputs leave the rows on Metal4 trunks, P nets on the left and N nets on the right, to the
    cascodes, bleeds and loads at the top."""
    plan = fold_plan()
    draw = Drawing(layout, "efold_fold")
    rows = plan["rows"]
    taps = len(plan["p"]["taps"])
    order = row_order(plan["per_side"])
    units = len(order)
    bus_span = unit_x(units - 1, units) + 2.0
    row_y = [(r - (len(rows) - 1) / 2) * ROW_PITCH for r in range(len(rows))]
    tap_y = [(k - (taps - 1) / 2) * LADDER_PITCH for k in range(taps)]
    middle = (taps - 1) / 2

    # tail devices at each row end: the units in pairs of fingers sharing a drain, and on the
    # left any bleed beyond them
    finger = plan["tail_finger"]
    tails = []
    for row in rows:
        half = row["tail_units"] // 2
        devices = [(finger, 2)] * (half // 2) + [(finger, 1)] * (half % 2)
        ends = {-1: devices + [(width, 1) for width in row["bleeds"]], 1: devices}
        tails.append({sign: (*tail_cell(layout, found), max(fingers for _, fingers in found)) if found else None
                      for sign, found in ends.items()})
    longest = max(tail[1] for ends in tails for tail in ends.values() if tail)

    # columns left of the axis, from the tails out to the cell edge
    tail_x = bus_span + TAIL_GAP
    vss_trunk = snap(tail_x + longest + TRUNK_CLEARANCE)
    nb_trunk = vss_trunk + NB_STEP
    output_trunks = [nb_trunk + step for step in OUTPUT_STEPS]
    jog_x = nb_trunk + JOG_STEP
    ladder_inner = jog_x + middle * JOG_PITCH + LADDER_STEP
    vcc_trunk = ladder_inner + LADDER_WIDTH + EDGE_STEP
    vcasq_trunk = vcc_trunk + EDGE_STEP
    sink_port = vcasq_trunk + EDGE_STEP

    left_nets = sorted(net for net, c in plan["cascodes"].items() if c["output"].endswith("p"))
    right_nets = sorted(net for net, c in plan["cascodes"].items() if c["output"].endswith("n"))
    trunk_x = {net: -output_trunks[i] for i, net in enumerate(left_nets)}
    trunk_x.update({net: output_trunks[i] for i, net in enumerate(right_nets)})
    trunk_low = {}
    vcasq_ends = {}
    vcc_ends = {}

    # pair rows
    for row, y, ends in zip(rows, row_y, tails):
        k = row["tap"]
        p_tap, n_tap = plan["p"]["taps"][k], plan["n"]["taps"][taps - 1 - k]
        base_y = crossed_buses(draw, (p_tap, n_tap), y - 3.0, y - 5.0, -bus_span, bus_span)
        # A pair with both collectors on one output (folder A's balancing pair) still gets the
        # bus of the other output, unused, so that both outputs carry the same wiring.
        collectors = {row["p_collector"], row["n_collector"]}
        if len(collectors) == 1:
            output = plan["cascodes"][row["p_collector"]]["output"]
            twin = output[:-1] + ("n" if output.endswith("p") else "p")
            collectors |= {net for net, c in plan["cascodes"].items() if c["output"] == twin}
        ordered = tuple(sorted(collectors, key=lambda net: net not in left_nets))
        collector_y = crossed_buses(draw, ordered, y + 3.0, y + 5.0, -bus_span, bus_span)
        for index, side in enumerate(order):
            x = unit_x(index, units)
            draw.place("npn13G2", {"Nx": 1}, x, y)
            collector, base = (row["p_collector"], p_tap) if side == "A" else (row["n_collector"], n_tap)
            c, b = NPN_COLLECTOR, NPN_BASE
            draw.vias(1, 2, x + c[0], y + c[1] + 0.02, x + c[2], y + c[3] - 0.02)
            draw.vias(1, 2, x + b[0], y + b[1] + 0.02, x + b[2], y + b[3] - 0.02)
            stub(draw, x, y + c[1] + 0.02, collector_y(collector, x))
            stub(draw, x, y + b[3] - 0.02, base_y(base, x))

        # outputs to their trunks, left and right
        for net in ordered:
            sign = -1 if net in left_nets else 1
            xt = trunk_x[net]
            draw.metal(3, sign * (bus_span - 1.0), y + 2.75, xt, y + 3.25)
            draw.vias(3, 4, xt - 0.5, y + 2.75, xt + 0.5, y + 3.25)
            trunk_low[net] = min(trunk_low.get(net, y), y + 2.75)

        # Tail: every finger is one unit and one device in the extraction. The two units at a
        # row end share the drain strip between them, which keeps the emitter's junction
        # capacitance down. The left end is the right end mirrored, with the bleeds added.
        bar = [-bus_span, bus_span]
        for sign in (-1, 1):
            if ends[sign] is None:
                continue
            cell, length, fingers = ends[sign]
            trans = db.DCplxTrans(1.0, 180.0 if sign < 0 else 0.0, sign < 0, snap(sign * tail_x), snap(y))
            draw.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
            end = tail_x + length
            bar.append(sign * end)

            # Sources out on Metal2 to the vss trunk. The substrate tie stands beyond the last
            # device, because latch-up rule LU.b wants every N+ active within 20 um of a tie.
            for level in (1, -1)[:fingers]:
                draw.metal(2, sign * tail_x, y + level * TAIL_SOURCE - 0.2, sign * (vss_trunk + 0.5),
                           y + level * TAIL_SOURCE + 0.2)
            tie = sign * (end + TAIL_TIE)
            draw.place("ptap1", {"w": "1u", "l": "1u"}, tie - 0.5, y + TAIL_SOURCE - 0.5)
            draw.vias(1, 2, tie - 0.42, y + TAIL_SOURCE - 0.42, tie + 0.42, y + TAIL_SOURCE + 0.42)

            # gates out on Metal1, under the vss trunk, to the nb trunk
            low, high = (y + level for level in TAIL_GATE_LINE)
            draw.metal(1, sign * (end + 0.2), low, sign * (nb_trunk + 0.5), high)
            draw.vias(1, 2, sign * nb_trunk - 0.5, low, sign * nb_trunk + 0.5, high)
        draw.metal(2, min(bar), y - 0.3, max(bar), y + 0.3)

    # row trunks for vss and nb, each side, run the height of the rows
    low, high = row_y[0] - TAIL_OXIDE[1], row_y[-1] + TAIL_OXIDE[1]
    for sign in (-1, 1):
        draw.metal(2, sign * vss_trunk - 0.5, low, sign * vss_trunk + 0.5, high)
        draw.metal(2, sign * nb_trunk - 0.5, low, sign * nb_trunk + 0.5, high)

    # ladders: segments, Metal1 straps with their taps, and the jogs to the rows
    # Each strap runs from the contact row of one segment to that of the next, and its tap
    # leaves from its inner end, so every step carries one whole strap.
    segment_length = float(plan["segment"]["l"][:-1])
    strap_half = LADDER_PITCH / 2 - segment_length / 2 - 0.13
    between_rows = LADDER_PITCH - segment_length - 2 * PAD_ROW
    runs = []
    for side, sign in (("p", -1), ("n", 1)):
        inner, outer = sign * ladder_inner, sign * (ladder_inner + LADDER_WIDTH)
        left = min(inner, outer)
        names = plan[side]["taps"]
        for k in range(1, taps):
            centre = (tap_y[k - 1] + tap_y[k]) / 2
            draw.place("rppd", plan["segment"], left, centre - segment_length / 2)
        for k in range(taps):
            net = names[k] if side == "p" else names[taps - 1 - k]
            y = tap_y[k]
            draw.metal(1, inner + sign * 0.02, y - strap_half, outer - sign * 0.02, y + strap_half)
            draw.wires[("strap", net)] = [("metal", 1, between_rows, LADDER_WIDTH - 0.04)]
            draw.vias(1, 3, inner + sign * 0.02, y - 0.45, inner + sign * 0.92, y + 0.45)

            # The farther a tap's row, the nearer its column stands to the ladder, so that
            # no run crosses another. A Metal4 riser at the row ends joins any other row.
            fed = [ry - 3.0 for row, ry in zip(rows, row_y) if row["tap"] == k]
            if not fed:
                continue
            near = min(fed, key=lambda bus: abs(bus - y))
            jog = sign * (jog_x + abs(k - middle) * JOG_PITCH)
            boxes = [(inner + sign * 0.02, y - 0.25, jog, y + 0.25),
                     (jog - 0.25, min(y, near) - 0.25, jog + 0.25, max(y, near) + 0.25),
                     (jog, near - 0.25, sign * (bus_span - 1.0), near + 0.25)]
            for box in boxes:
                draw.metal(3, *box)
            if len(fed) > 1:
                riser = sign * (bus_span - 0.5)
                for bus in fed:
                    draw.vias(3, 4, riser - 0.5, bus - 0.25, riser + 0.5, bus + 0.25)
                draw.metal(4, riser - 0.5, min(fed) - 0.25, riser + 0.5, max(fed) + 0.25)
            runs.append((net, [db.DBox(*box) for box in boxes]))

    for net, boxes in runs:
        for other, other_boxes in runs:
            if other != net and any(a.enlarged(0.25).overlaps(b.enlarged(0.25)) for a in boxes for b in other_boxes):
                raise RuntimeError(f"efold_fold: the tap runs of {net} and {other} touch")

    # the output stage clears the rows by 5 um
    end_y = math.ceil((row_y[-1] + 5.25 + 5.0) * 10.0) / 10.0
    stage_y = end_y + 1.0
    load_y = stage_y + 6.8
    output_runs = (end_y - 3.0, end_y - 1.0)

    # ladder ends: P follower below the P ladder, N follower above the N ladder, each ladder's
    # ladder cascode at its other end; the N half is the P half turned by 180 degrees
    end_x = ladder_inner + LADDER_WIDTH / 2
    end_strap = tap_y[-1]
    device_y = math.ceil((end_strap + strap_half + LADDER_END_GAP) * 10.0) / 10.0
    # The follower and the cascode meet their end strap over its whole width, up to the tap's
    # via stack, so that the end strap carries the ladder current across its length as the inner
    # straps do. Fed from the middle alone, the strap carried it sideways to the tap's end, and
    # the tap read 0.5 mV below the strap's mean.
    feed_inner, feed_outer = ladder_inner + 1.15, ladder_inner + LADDER_WIDTH - 0.02
    draw.ladder = {"taps": {side: plan[side]["taps"] for side in "pn"}, "segment": plan["segment"],
                   "strap": (LADDER_WIDTH - 0.04, 2 * strap_half, between_rows), "ends": {}}
    for side, sign in (("p", -1), ("n", 1)):
        xc = sign * end_x
        follower_y, cascode_y = sign * device_y, -sign * device_y
        near_strap, far_strap = sign * end_strap, -sign * end_strap
        follower = plan[side]["follower"]
        emitter, collector, base = place_npn(draw, int(follower[3]["nx"]), xc, follower_y, sign > 0)
        first, last = plan[side]["taps"][0], plan[side]["taps"][-1]
        draw.via_group(("feed", first), 2, 3, *emitter)
        draw.wire(("feed", first), 3, emitter[0], follower_y, emitter[2], near_strap, "y")
        plate = (sign * feed_inner, follower_y, sign * feed_outer, near_strap + sign * (strap_half - 0.02))
        draw.metal(3, *plate)
        draw.via_group(("feed", first), 1, 3, sign * feed_inner, near_strap - strap_half + 0.02, sign * feed_outer,
                       near_strap + strap_half - 0.02)
        x1, y1, x2, y2 = pin_vias(draw, collector)
        draw.metal(2, min(x1, sign * vcc_trunk), y1, max(x2, sign * vcc_trunk), y2)
        ym = (y1 + y2) / 2
        draw.vias(2, 4, sign * vcc_trunk - 0.5, ym - 0.5, sign * vcc_trunk + 0.5, ym + 0.5)
        vcc_ends[sign] = ym
        x1, y1, x2, y2 = pin_vias(draw, base)
        near, far = sign * (device_y + 1.5), sign * (device_y + 2.5)
        draw.metal(2, xc - 0.5, min(y1, far), xc + 0.5, max(y2, far))
        draw.vias(2, 3, xc - 0.5, min(near, far), xc + 0.5, max(near, far))
        draw.port(3, follower[1][1], xc - 0.5, min(near, far), xc + 0.5, max(near, far))

        # ladder cascode at the far end of the same ladder, its emitter out past the trunks to
        # the port where the ladder sink block meets it
        cascode = plan[side]["cascode"]
        emitter, collector, base = place_npn(draw, int(cascode[3]["nx"]), xc, cascode_y, sign < 0)
        x1, y1, x2, y2 = collector
        count = draw.vias(1, 2, x1, min(y1, y2) + 0.02, x2, max(y1, y2) - 0.02)
        draw.wires.setdefault(("feed", last), []).append(("via", 1, count))
        x1, y1, x2, y2 = x1, min(y1, y2) + 0.02, x2, max(y1, y2) - 0.02
        draw.wire(("feed", last), 2, x1, min(y1, far_strap), x2, max(y2, far_strap), "y")
        near_pin = y1 if sign < 0 else y2
        collector_plate = (sign * feed_inner, far_strap - sign * (strap_half - 0.02), sign * feed_outer, near_pin)
        draw.metal(2, *collector_plate)
        draw.via_group(("feed", last), 1, 2, sign * feed_inner, far_strap - strap_half + 0.02, sign * feed_outer,
                       far_strap + strap_half - 0.02)
        half = NPN_EMITTER_PITCH * int(follower[3]["nx"]) / 2
        draw.ladder["ends"][side] = {
            "strap": sorted((sign * (ladder_inner + 0.02), sign * (ladder_inner + LADDER_WIDTH - 0.02))),
            "feed": sorted((sign * feed_inner, sign * feed_outer)),
            "tap": sorted((sign * (ladder_inner + 0.02), sign * (ladder_inner + 0.92))),
            first: {"source": (xc - half, xc + half), "plate": (3, abs(plate[3] - plate[1])), "vias": (1, 3)},
            last: {"source": (x1, x2), "plate": (2, abs(collector_plate[3] - collector_plate[1])), "vias": (1, 2)},
        }
        draw.vias(2, 3, *emitter)
        edge = sign * sink_port
        draw.metal(3, min(edge, emitter[0]), emitter[1], max(edge, emitter[2]), emitter[3])
        draw.port(3, cascode[1][2], edge - sign * 1.0, emitter[1], edge, emitter[3])
        # the base's via stack stands clear of the emitter run, which passes the trunks on Metal3
        x1, y1, x2, y2 = pin_vias(draw, base)
        draw.metal(2, min(x1, sign * vcasq_trunk), y1, max(x2, sign * vcasq_trunk), y2)
        ym = cascode_y - sign * 2.6
        draw.metal(2, sign * vcasq_trunk - 0.5, min(y1, ym), sign * vcasq_trunk + 0.5, max(y2, ym))
        draw.vias(2, 4, sign * vcasq_trunk - 0.5, ym - 0.5, sign * vcasq_trunk + 0.5, ym + 0.5)
        vcasq_ends[sign] = ym

    # Metal5: a wide vss plane over the middle of the cell and the bias lines beside it
    band = [(row_y[r] + row_y[r + 1]) / 2 for r in range(len(rows) - 1)]
    plane = (-PLANE_HALF, PLANE_HALF)
    nb_y, vcasq_y = band[-1], band[0]
    plane_edge = vcasq_trunk + 0.5
    # The plane stays off the signal wiring: it has windows over the base and collector
    # buses of the rows, over the output trunks and over the ladders with their tap runs,
    # because every square um of Metal5 there added 23 aF to a tap or an output.
    # Its two halves have a slit between them (Slt.c.M5) and are joined by the vss port on
    # the axis and by the row trunks.
    whole = db.Region()
    for low, high in ((plane[0], -1.0), (1.0, plane[1])):
        whole.insert(db.Box(*(round(v * 1000) for v in (-plane_edge, low, plane_edge, high))))
    windows = db.Region()

    def window(x1, y1, x2, y2):
        windows.insert(db.Box(*(round(v * 1000) for v in (x1, y1, x2, y2))))

    for y in row_y:
        window(-bus_span - 0.5, y - 5.5, bus_span + 0.5, y - 2.5)
    ladder_top = device_y + 3.8
    bridges = [y for y in band if ladder_top + 1.5 < abs(y) < PLANE_HALF]
    for sign in (-1, 1):
        inner = output_trunks[0] - 0.5 - 0.5
        outer = output_trunks[-1] + 0.5 + 0.5
        for low, high in zip([plane[0] - 1.0] + [y + 1.5 for y in bridges], [y - 1.5 for y in bridges] + [plane[1] + 1.0]):
            window(sign * inner, low, sign * outer, high)
        window(sign * outer, -ladder_top, sign * (ladder_inner + LADDER_WIDTH + 0.5), ladder_top)
    for polygon in (whole - windows).each():
        draw.cell.shapes(draw.layer(METAL[5])).insert(polygon.to_dtype(draw.layout.dbu))
    draw.port(5, "vss", -2.0, -2.4, 2.0, 2.4)
    for sign in (-1, 1):
        for y in band:
            if plane[0] + 1.0 < y < plane[1] - 1.0:
                draw.vias(2, 5, sign * vss_trunk - 0.5, y - 0.5, sign * vss_trunk + 0.5, y + 0.5)
        draw.vias(2, 5, sign * nb_trunk - 0.5, nb_y - 0.5, sign * nb_trunk + 0.5, nb_y + 0.5)
        draw.vias(4, 5, sign * vcasq_trunk - 0.5, vcasq_y - 0.5, sign * vcasq_trunk + 0.5, vcasq_y + 0.5)
        end = vcasq_ends[sign]
        draw.metal(4, sign * vcasq_trunk - 0.5, min(vcasq_y, end) - 0.5, sign * vcasq_trunk + 0.5,
                   max(vcasq_y, end) + 0.5)
    draw.metal(5, -nb_trunk - 0.5, nb_y - 0.5, nb_trunk + 0.5, nb_y + 0.5)
    draw.metal(5, -vcasq_trunk - 0.5, vcasq_y - 0.5, vcasq_trunk + 0.5, vcasq_y + 0.5)
    draw.port(5, "nb", -2.0, nb_y - 0.5, 2.0, nb_y + 0.5)
    draw.port(5, "vcasq", -2.0, vcasq_y - 0.5, 2.0, vcasq_y + 0.5)

    # output stage: cascodes and loads mirrored about the axis, inner nets nearest the axis,
    # each with its bleed resistor outwards of it
    load_length = {float(c["load"]["l"][:-1]) for c in plan["cascodes"].values()}
    if len(load_length) != 1:
        raise RuntimeError("efold_fold: folder loads of unequal length")
    supply_y = load_y + load_length.pop() + 0.13
    top = supply_y + 0.65
    for nets, sign in ((left_nets, -1), (right_nets, 1)):
        for i, net in enumerate(nets):
            info = plan["cascodes"][net]
            xc = sign * (CASCODE_FIRST + i * CASCODE_PITCH)
            emitter, collector, base = place_npn(draw, info["nx"], xc, stage_y, False)
            draw.vias(2, 4, *emitter)
            run = output_runs[i]
            xt = trunk_x[net]
            draw.metal(4, xt - 0.5, trunk_low[net], xt + 0.5, run + 0.5)
            draw.metal(4, min(xt, xc), run - 0.5, max(xt, xc), run + 0.5)
            draw.metal(4, xc - 0.5, run - 0.5, xc + 0.5, emitter[3])
            pin_vias(draw, base)
            draw.place("rppd", info["load"], xc - 2.0, load_y)
            draw.metal(1, collector[0], collector[1], collector[2], load_y - 0.13)
            draw.vias(1, 3, xc - 1.5, stage_y + 3.5, xc + 1.5, stage_y + 4.5)
            draw.port(3, info["output"], xc - 1.5, stage_y + 3.5, xc + 1.5, stage_y + 4.5)
            draw.vias(1, 5, xc - 1.98, supply_y, xc + 1.98, supply_y + 0.3)

            # The bleed stands on its output's run, which passes under it to the cascode, and
            # reaches up to the supply bar. The run of the outer net ends at its own cascode,
            # so no other output passes the bleed.
            bleed = info["bleed"]
            if bleed:
                xb = xc + sign * BLEED_OFFSET
                half = float(bleed["w"][:-1]) / 2
                foot = run + 0.28
                head = foot + float(bleed["l"][:-1]) + 0.13
                draw.place("rppd", bleed, xb - half, foot)
                draw.vias(1, 4, xb - half + 0.02, foot - 0.43, xb + half - 0.02, foot - 0.13)
                draw.vias(1, 5, xb - half + 0.02, head, xb + half - 0.02, head + 0.3)
                draw.metal(5, xb - half + 0.02, min(head, top - 0.5), xb + half - 0.02, max(head + 0.3, top + 0.5))
    outer = CASCODE_FIRST + (max(len(left_nets), len(right_nets)) - 1) * CASCODE_PITCH + 1.9
    base_y = stage_y - 1.14
    draw.metal(2, -outer - 2.0, base_y - 0.1, outer, base_y + 0.1)
    draw.metal(2, -outer - 3.0, base_y - 0.5, -outer - 2.0, base_y + 0.5)
    draw.vias(2, 3, -outer - 3.0, base_y - 0.5, -outer - 2.0, base_y + 0.5)
    draw.port(3, "vcasf", -outer - 3.0, base_y - 0.5, -outer - 2.0, base_y + 0.5)

    # supply: the top bar over the loads and bleeds, fed down the edges to both followers
    for sign in (-1, 1):
        draw.metal(4, sign * vcc_trunk - 0.5, vcc_ends[sign] - 0.5, sign * vcc_trunk + 0.5, top + 0.5)
    draw.metal(5, -vcc_trunk - 0.5, top - 0.5, vcc_trunk + 0.5, top + 0.5)
    draw.vias(4, 5, -vcc_trunk - 0.5, top - 0.5, -vcc_trunk + 0.5, top + 0.5)
    draw.vias(4, 5, vcc_trunk - 0.5, top - 0.5, vcc_trunk + 0.5, top + 0.5)
    draw.port(5, "vcc", -2.0, top - 0.5, 2.0, top + 0.5)

    return draw


# rppd body and end resistance in ohm um, typical, from the kit's models
RESISTOR_LIB = os.path.join(KIT, "libs.tech", "ngspice", "models", "resistors_mod.lib")
CORNER_LIB = os.path.join(KIT, "libs.tech", "ngspice", "models", "cornerRES.lib")


def kit_rppd():
    rppd = re.search(r"\.subckt rppd .*?\.ends", open(RESISTOR_LIB).read(), re.DOTALL)
    sheet = re.search(r"rsh_rppd\s*=\s*([0-9.]+)", open(CORNER_LIB).read())
    end = rppd and re.search(r"rzspec=([0-9.e-]+)", rppd.group(0))
    if not (sheet and end):
        raise RuntimeError("rppd sheet or end resistance not found in the kit's models")
    return float(sheet.group(1)), float(end.group(1)) * 1e6


def end_offset(ladder, side, net, sheet, via, points=401):
    """Tap reading against an equipotential end strap, as ohm of ladder current.

    The end strap (Metal1) and the plate above it (Metal3 or Metal2) are each a line across the
    ladder's width, joined by the via arrays where they overlap. The ladder current enters the
    plate over the device's pins and leaves the strap into the segment's contact row, evenly,
    because the segment's own resistance is far larger than the strap's."""
    import numpy as np

    end = ladder["ends"][side]
    width, height, _ = ladder["strap"]
    left, right = end["strap"]
    x = np.linspace(left, right, points)
    step = x[1] - x[0]
    device = end[net]
    plate_level, plate_height = device["plate"]
    pitch = VIA_SIZE + VIA_SPACE
    rows = int((height - 0.04 - 2 * VIA_ENCLOSURE - VIA_SIZE) / pitch + 1e-6) + 1
    per_um = sum(via[level] for level in range(*device["vias"])) * pitch / rows
    rsh, rz = kit_rppd()
    length = float(ladder["segment"]["l"][:-1])
    body = rsh * length + 2 * rz

    fed = (x >= end["feed"][0] - 1e-9) & (x <= end["feed"][1] + 1e-9)
    source = (x >= device["source"][0] - 1e-9) & (x <= device["source"][1] + 1e-9)
    strap_r = sheet[1] / height * step
    plate_r = sheet[plate_level] / plate_height * step
    count = len(x)
    matrix = np.zeros((2 * count, 2 * count))
    current = np.zeros(2 * count)
    for offset, r in ((0, strap_r), (count, plate_r)):
        for i in range(count - 1):
            a, b = offset + i, offset + i + 1
            matrix[a, a] += 1 / r
            matrix[b, b] += 1 / r
            matrix[a, b] -= 1 / r
            matrix[b, a] -= 1 / r
    for i in range(count):
        matrix[i, i] += step / body
        if fed[i]:
            g = step / per_um
            matrix[i, i] += g
            matrix[count + i, count + i] += g
            matrix[i, count + i] -= g
            matrix[count + i, i] -= g
    current[count:][source] = 1.0 / source.sum()
    strap = np.linalg.solve(matrix, current)[:count]
    tap = np.interp(sum(end["tap"]) / 2, x, strap)
    return tap - body / width


def ladder_figures(draw, sheet, via):
    """Drawn resistance of each ladder step outside the segment's body, and of each end's feed.

    A step holds half of the strap at either end of its segment, the segment's two contact rows
    and, at the ends, the offset of the end tap against the strap's mean."""
    ladder = draw.ladder
    width, height, between = ladder["strap"]
    contact_row = via["cont"] / ((float(ladder["segment"]["w"][:-1]) - 0.14) * 0.16)
    strap = sheet[1] * between / width
    figures = {}
    for side, names in ladder["taps"].items():
        for k in range(1, len(names)):
            figures[("step", names[k])] = strap + 2 * contact_row
        figures[("step", names[1])] += end_offset(ladder, side, names[0], sheet, via)
        figures[("step", names[-1])] += end_offset(ladder, side, names[-1], sheet, via)
        for net in (names[0], names[-1]):
            figures[("feed", net)] = resistance(draw.wires[("feed", net)], sheet, via)
    return figures


def main():
    out = globals().get("out", "build/gds")
    os.makedirs(out, exist_ok=True)
    sheet, via = kit_resistance()
    for builder in (draw_preamp, draw_interp, draw_fold):
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        draw = builder(layout)
        figures = {name: resistance(parts, sheet, via) for name, parts in draw.wires.items() if name[0] != "feed"}
        if draw.ladder:
            figures.update(ladder_figures(draw, sheet, via))
        for (kind, net), ohm in sorted(figures.items()):
            print(f"{draw.cell.name} {kind} {net}: {ohm:.4f} ohm")
        path = os.path.join(out, draw.cell.name + ".gds")
        layout.write(path)
        print(f"wrote {path}")


main()
