# errfreefold core cells from the kit's PCells, run by make layout under klayout -zz

import math
import os
import re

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
# a folder tail unit is one finger of 10 um, with the row's source bar below it
UNIT_FINGER = 10.0
SOURCE_BAR = (SINK_HEIGHT - UNIT_FINGER - 1.2, SINK_HEIGHT - UNIT_FINGER - 0.6)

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
BUS_SPAN = unit_x(7) + 2.0
FINGER_PITCH = 1.38

# x of the columns left of the axis; the right side is their mirror image
ROW_SINK_EDGE = 29.24
BLEED_GAP = 0.6
# the left end of the balancing pair's row holds two unit sinks and a bleed inside the vss trunk
VSS_TRUNK = 39.6
NB_TRUNK = 41.2
OUTPUT_TRUNKS = (43.3, 45.3)
# tap columns, one for each distance from the middle tap, then the ladder
JOG = 47.25
JOG_PITCH = 2.5
LADDER_INNER = 58.8
LADDER_WIDTH = 40.0
VCC_TRUNK = 100.8
VCASQ_TRUNK = 102.8
# the ladder cascode emitters end at the cell edge, beyond the vcasq trunks
SINK_PORT = 104.8

# ladder segments stacked with their pSD and EXTBlock 0.31 um apart, so that a strap is
# short and the tap's own wiring, not the strap, sets its capacitance
LADDER_PITCH = 2.7
# ladder-end devices beyond the end straps
LADDER_END_GAP = 5.3

# output stage, and the half height of the vss plane
CASCODE_PITCH = 10.0
PLANE_HALF = 31.0

# npn13G2 pins relative to the centre of its emitters (Nx = 2, 4 and 8)
NPN_EMITTER_HALF = {2: 1.85, 4: 3.7, 8: 7.4}
NPN_BASE_HALF = {2: 1.9, 4: 3.75, 8: 7.45}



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
    rows = []
    for emitter, sides in pairs.items():
        if len(sides["p"]) != 4 or len(sides["n"]) != 4:
            raise RuntimeError(f"efold_fold: pair on {emitter} is not four units a side")
        p_base = {base for _, _, base in sides["p"]}
        n_base = {base for _, _, base in sides["n"]}
        p_collector = {collector for _, collector, _ in sides["p"]}
        n_collector = {collector for _, collector, _ in sides["n"]}
        if len(p_base | p_collector) != 2 or len(n_base | n_collector) != 2:
            raise RuntimeError(f"efold_fold: units of one side of {emitter} differ")
        k, j = p_taps.index(p_base.pop()), n_taps.index(n_base.pop())
        if j != last - k:
            raise RuntimeError(f"efold_fold: pair on {emitter} takes p{k} with n{j}, not at one height")
        # unit sinks (w=10u ng=2) are split between the row's ends; any other device on
        # the emitter, such as a bleed, is drawn as it is at the left end
        units, bleeds = 0, []
        for device in (m for m in nmos if m[1][0] == emitter):
            params = device[3]
            count = int(params.get("m", "1"))
            if params.get("w") == "10u" and params.get("ng") == "2":
                units += count
            else:
                width = float(params["w"][:-1])
                bleeds += [(width / int(params.get("ng", "1")), int(params.get("ng", "1")))] * count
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
                                 "load": {"w": load[3]["w"], "l": load[3]["l"]}}
    plan["cascodes"] = cascodes
    return plan


def sink_cell(layout, fingers, finger=SINK_HEIGHT, floor=(-1.2, -0.6)):
    """An sg13_hv_nmos with its wiring, in its own cell, origin at the corner of a 5 um finger.

    Gate bar on Metal1 above, source bar on Metal1 below and drains on Metal2 risers. Shorter
    fingers keep the top edge, so that every device of a row shares its gate bar, and their
    drains reach down to the middle, where the row's emitter bar runs."""
    name = f"efold_sink_{fingers}x{finger:g}"
    existing = layout.cell(name)
    if existing is not None:
        return existing
    draw = Drawing(layout, name)
    bottom = SINK_HEIGHT - finger
    if bottom < floor[1] + 0.6:
        raise RuntimeError(f"efold_fold: a {finger:g} um sink finger reaches its source bar")
    draw.place("nmosHV", {"w": f"{finger * fingers:g}u", "l": "1u", "ng": str(fingers)}, 0.0, bottom)
    width = fingers * FINGER_PITCH + 0.3
    strip_y = SINK_HEIGHT + 0.18
    draw.box(POLY, 0.34, strip_y, (fingers - 1) * FINGER_PITCH + 1.34, strip_y + 0.3)
    draw.metal(1, 0.34, strip_y + 0.02, (fingers - 1) * FINGER_PITCH + 1.34, strip_y + 0.28)
    for finger in range(fingers):
        xc = finger * FINGER_PITCH + 0.84
        draw.box(CONT, xc - 0.08, strip_y + 0.07, xc + 0.08, strip_y + 0.23)
    for strip in range(fingers + 1):
        x = strip * FINGER_PITCH + 0.07
        if strip % 2 == 0:
            draw.metal(1, x, floor[0] + 0.3, x + SINK_STRIP, bottom + 0.2)
        else:
            xd = x + SINK_STRIP / 2
            draw.vias(1, 2, xd - 0.13, max(bottom, 0.0) + 0.3, xd + 0.13, SINK_HEIGHT - 0.3)
            if bottom > 0:
                draw.metal(2, xd - 0.13, SINK_HEIGHT / 2 - 0.3, xd + 0.13, bottom + 0.3)
    draw.metal(1, -0.1, floor[0], width + 0.1, floor[1])
    return draw.cell


def npn_pins(nx, xc, y, turned):
    """Emitter, collector and base boxes of an npn13G2 placed with its emitters centred on xc."""
    half = NPN_EMITTER_HALF[nx]
    base_half = NPN_BASE_HALF[nx]
    sign = -1 if turned else 1
    emitter = (xc - half, y - 0.785 if not turned else y - 0.77, xc + half, y + 0.77 if not turned else y + 0.785)
    collector = (xc - half, y + sign * 1.02, xc + half, y + sign * 1.46)
    base = (xc - base_half, y - sign * 1.02, xc + base_half, y - sign * 1.26)
    return emitter, collector, base


def place_npn(draw, nx, xc, y, turned):
    offset = (nx - 1) * 1.85 / 2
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

    Every pair is one row of eight units, A (P side) and B (N side) in CENTROID_ORDER, with
    its tail split between the two row ends. The P ladder runs up on the left and the N ladder
    down on the right, so p(k) and n(last - k) face each other across the row that uses them.
    Folder outputs leave the rows on Metal4 trunks, P nets on the left and N nets on the right,
    to the cascodes and loads at the top."""
    plan = fold_plan()
    draw = Drawing(layout, "efold_fold")
    rows = plan["rows"]
    taps = len(plan["p"]["taps"])
    row_y = [(r - (len(rows) - 1) / 2) * ROW_PITCH for r in range(len(rows))]
    tap_y = [(k - (taps - 1) / 2) * LADDER_PITCH for k in range(taps)]
    left_nets = sorted(net for net, c in plan["cascodes"].items() if c["output"].endswith("p"))
    right_nets = sorted(net for net, c in plan["cascodes"].items() if c["output"].endswith("n"))
    trunk_x = {net: -OUTPUT_TRUNKS[i] for i, net in enumerate(left_nets)}
    trunk_x.update({net: OUTPUT_TRUNKS[i] for i, net in enumerate(right_nets)})
    trunk_low = {}
    vcasq_ends = {}
    vcc_ends = {}

    # pair rows
    for row, y in zip(rows, row_y):
        k = row["tap"]
        p_tap, n_tap = plan["p"]["taps"][k], plan["n"]["taps"][taps - 1 - k]
        base_y = crossed_buses(draw, (p_tap, n_tap), y - 3.0, y - 5.0, -BUS_SPAN, BUS_SPAN)
        # A pair with both collectors on one output (folder A's balancing pair) still gets the
        # bus of the other output, unused, so that both outputs carry the same wiring.
        collectors = {row["p_collector"], row["n_collector"]}
        if len(collectors) == 1:
            output = plan["cascodes"][row["p_collector"]]["output"]
            twin = output[:-1] + ("n" if output.endswith("p") else "p")
            collectors |= {net for net, c in plan["cascodes"].items() if c["output"] == twin}
        ordered = tuple(sorted(collectors, key=lambda net: net not in left_nets))
        collector_y = crossed_buses(draw, ordered, y + 3.0, y + 5.0, -BUS_SPAN, BUS_SPAN)
        for index, side in enumerate(CENTROID_ORDER):
            x = unit_x(index)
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
            draw.metal(3, sign * (BUS_SPAN - 1.0), y + 2.75, xt, y + 3.25)
            draw.vias(3, 4, xt - 0.5, y + 2.75, xt + 0.5, y + 3.25)
            trunk_low[net] = min(trunk_low.get(net, y), y + 2.75)

        # tail: half the unit sinks at each end on the emitter bar, each its own device, and
        # bleeds beyond them on the left
        sink_y = y - SINK_HEIGHT / 2
        placed = {-1: [], 1: []}
        # The units at one end share the drain strips between their fingers, which keeps the
        # emitter's junction capacitance at that of the two-finger units; each finger is still
        # one unit and one device in the extraction.
        count = row["tail_units"] // 2
        if count:
            units = sink_cell(layout, count, UNIT_FINGER, SOURCE_BAR)
            width = count * FINGER_PITCH + 0.3
            placed[-1].append((units, -(ROW_SINK_EDGE + width), width, UNIT_FINGER))
            placed[1].append((units, ROW_SINK_EDGE, width, UNIT_FINGER))
        edge = -ROW_SINK_EDGE - sum(width + BLEED_GAP for _, _, width, _ in placed[-1])
        for finger, fingers in row["bleeds"]:
            width = fingers * FINGER_PITCH + 0.3
            edge -= width
            placed[-1].append((sink_cell(layout, fingers, finger, SOURCE_BAR), edge, width, finger))
            edge -= BLEED_GAP
        if edge + BLEED_GAP < -(VSS_TRUNK - 1.2):
            raise RuntimeError(f"efold_fold: tail of {row['emitter']} does not fit between the row and its trunks")
        ends = [x0 + (1.4 if x0 < 0 else width - 0.02) for side in placed.values() for _, x0, width, _ in side]
        draw.metal(2, min(ends + [-BUS_SPAN]), y - 0.3, max(ends + [BUS_SPAN]), y + 0.3)
        bar_y = sink_y + sum(SOURCE_BAR) / 2
        for sign in (-1, 1):
            for sink, x0, _, _ in placed[sign]:
                draw.cell.insert(db.DCellInstArray(sink.cell_index(), db.DTrans(snap(x0), snap(sink_y))))
            if not placed[sign]:
                continue
            lowest = min(x0 for _, x0, _, _ in placed[sign])
            highest = max(x0 + width for _, x0, width, _ in placed[sign])
            deepest = max(finger for _, _, _, finger in placed[sign])
            draw.box(THICK_OXIDE, lowest - 0.27, sink_y + SINK_HEIGHT - deepest - 0.52, highest + 0.27,
                     sink_y + SINK_HEIGHT + 0.52)
            draw.metal(1, sign * (VSS_TRUNK + 0.5), bar_y - 0.3, sign * (ROW_SINK_EDGE - 2.3), bar_y + 0.3)
            draw.vias(1, 2, sign * VSS_TRUNK - 0.5, bar_y - 0.3, sign * VSS_TRUNK + 0.5, bar_y + 0.3)
            draw.metal(1, sign * (NB_TRUNK + 0.5), sink_y + SINK_HEIGHT + 0.2, sign * (ROW_SINK_EDGE + 0.34),
                       sink_y + SINK_HEIGHT + 0.46)
            draw.vias(1, 2, sign * NB_TRUNK - 0.5, sink_y + SINK_HEIGHT + 0.2, sign * NB_TRUNK + 0.5,
                      sink_y + SINK_HEIGHT + 0.46)

            # The units reach down to the source bar, so the row's substrate tie stands at the
            # inner end of the bar, clear of the thick oxide.
            draw.place("ptap1", {"w": "1u", "l": "1u"}, sign * (ROW_SINK_EDGE - 1.8) - 0.5, bar_y - 0.5)

    # row trunks for vss and nb, each side, run the height of the rows
    low, high = row_y[0] - SINK_HEIGHT / 2 + SOURCE_BAR[0], row_y[-1] + 3.5
    for sign in (-1, 1):
        draw.metal(2, sign * VSS_TRUNK - 0.5, low, sign * VSS_TRUNK + 0.5, high)
        draw.metal(2, sign * NB_TRUNK - 0.5, low, sign * NB_TRUNK + 0.5, high)

    # ladders: segments, Metal1 straps with their taps, and the jogs to the rows
    # Each strap runs from the contact row of one segment to that of the next, and its tap
    # leaves from its inner end, so every step carries one whole strap.
    segment_length = float(plan["segment"]["l"][:-1])
    strap_half = LADDER_PITCH / 2 - segment_length / 2 - 0.13
    between_rows = LADDER_PITCH - segment_length - 2 * PAD_ROW
    middle = (taps - 1) / 2
    if JOG + middle * JOG_PITCH + 1.0 > LADDER_INNER:
        raise RuntimeError("efold_fold: the tap columns do not fit between the trunks and the ladder")
    runs = []
    for side, sign in (("p", -1), ("n", 1)):
        inner, outer = sign * LADDER_INNER, sign * (LADDER_INNER + LADDER_WIDTH)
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
            jog = sign * (JOG + abs(k - middle) * JOG_PITCH)
            boxes = [(inner + sign * 0.02, y - 0.25, jog, y + 0.25),
                     (jog - 0.25, min(y, near) - 0.25, jog + 0.25, max(y, near) + 0.25),
                     (jog, near - 0.25, sign * (BUS_SPAN - 1.0), near + 0.25)]
            for box in boxes:
                draw.metal(3, *box)
            if len(fed) > 1:
                riser = sign * (BUS_SPAN - 0.5)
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
    end_x = LADDER_INNER + LADDER_WIDTH / 2
    end_strap = tap_y[-1]
    device_y = math.ceil((end_strap + strap_half + LADDER_END_GAP) * 10.0) / 10.0
    # The follower and the cascode meet their end strap over its whole width, up to the tap's
    # via stack, so that the end strap carries the ladder current across its length as the inner
    # straps do. Fed from the middle alone, the strap carried it sideways to the tap's end, and
    # the tap read 0.5 mV below the strap's mean.
    feed_inner, feed_outer = LADDER_INNER + 1.15, LADDER_INNER + LADDER_WIDTH - 0.02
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
        draw.metal(2, min(x1, sign * VCC_TRUNK), y1, max(x2, sign * VCC_TRUNK), y2)
        ym = (y1 + y2) / 2
        draw.vias(2, 4, sign * VCC_TRUNK - 0.5, ym - 0.5, sign * VCC_TRUNK + 0.5, ym + 0.5)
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
        half = NPN_EMITTER_HALF[int(follower[3]["nx"])]
        draw.ladder["ends"][side] = {
            "strap": sorted((sign * (LADDER_INNER + 0.02), sign * (LADDER_INNER + LADDER_WIDTH - 0.02))),
            "feed": sorted((sign * feed_inner, sign * feed_outer)),
            "tap": sorted((sign * (LADDER_INNER + 0.02), sign * (LADDER_INNER + 0.92))),
            first: {"source": (xc - half, xc + half), "plate": (3, abs(plate[3] - plate[1])), "vias": (1, 3)},
            last: {"source": (x1, x2), "plate": (2, abs(collector_plate[3] - collector_plate[1])), "vias": (1, 2)},
        }
        draw.vias(2, 3, *emitter)
        edge = sign * SINK_PORT
        draw.metal(3, min(edge, emitter[0]), emitter[1], max(edge, emitter[2]), emitter[3])
        draw.port(3, cascode[1][2], edge - sign * 1.0, emitter[1], edge, emitter[3])
        # the base's via stack stands clear of the emitter run, which passes the trunks on Metal3
        x1, y1, x2, y2 = pin_vias(draw, base)
        draw.metal(2, min(x1, sign * VCASQ_TRUNK), y1, max(x2, sign * VCASQ_TRUNK), y2)
        ym = cascode_y - sign * 2.6
        draw.metal(2, sign * VCASQ_TRUNK - 0.5, min(y1, ym), sign * VCASQ_TRUNK + 0.5, max(y2, ym))
        draw.vias(2, 4, sign * VCASQ_TRUNK - 0.5, ym - 0.5, sign * VCASQ_TRUNK + 0.5, ym + 0.5)
        vcasq_ends[sign] = ym

    # Metal5: a wide vss plane over the middle of the cell and the bias lines beside it
    band = [(row_y[r] + row_y[r + 1]) / 2 for r in range(len(rows) - 1)]
    plane = (-PLANE_HALF, PLANE_HALF)
    nb_y, vcasq_y = band[-1], band[0]
    plane_edge = VCASQ_TRUNK + 0.5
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
        window(-BUS_SPAN - 0.5, y - 5.5, BUS_SPAN + 0.5, y - 2.5)
    ladder_top = device_y + 3.8
    bridges = [y for y in band if ladder_top + 1.5 < abs(y) < PLANE_HALF]
    for sign in (-1, 1):
        inner = OUTPUT_TRUNKS[0] - 0.5 - 0.5
        outer = OUTPUT_TRUNKS[-1] + 0.5 + 0.5
        for low, high in zip([plane[0] - 1.0] + [y + 1.5 for y in bridges], [y - 1.5 for y in bridges] + [plane[1] + 1.0]):
            window(sign * inner, low, sign * outer, high)
        window(sign * outer, -ladder_top, sign * (LADDER_INNER + LADDER_WIDTH + 0.5), ladder_top)
    for polygon in (whole - windows).each():
        draw.cell.shapes(draw.layer(METAL[5])).insert(polygon.to_dtype(draw.layout.dbu))
    draw.port(5, "vss", -2.0, -2.4, 2.0, 2.4)
    for sign in (-1, 1):
        for y in band:
            if plane[0] + 1.0 < y < plane[1] - 1.0:
                draw.vias(2, 5, sign * VSS_TRUNK - 0.5, y - 0.5, sign * VSS_TRUNK + 0.5, y + 0.5)
        draw.vias(2, 5, sign * NB_TRUNK - 0.5, nb_y - 0.5, sign * NB_TRUNK + 0.5, nb_y + 0.5)
        draw.vias(4, 5, sign * VCASQ_TRUNK - 0.5, vcasq_y - 0.5, sign * VCASQ_TRUNK + 0.5, vcasq_y + 0.5)
        end = vcasq_ends[sign]
        draw.metal(4, sign * VCASQ_TRUNK - 0.5, min(vcasq_y, end) - 0.5, sign * VCASQ_TRUNK + 0.5,
                   max(vcasq_y, end) + 0.5)
    draw.metal(5, -NB_TRUNK - 0.5, nb_y - 0.5, NB_TRUNK + 0.5, nb_y + 0.5)
    draw.metal(5, -VCASQ_TRUNK - 0.5, vcasq_y - 0.5, VCASQ_TRUNK + 0.5, vcasq_y + 0.5)
    draw.port(5, "nb", -2.0, nb_y - 0.5, 2.0, nb_y + 0.5)
    draw.port(5, "vcasq", -2.0, vcasq_y - 0.5, 2.0, vcasq_y + 0.5)

    # output stage: cascodes and loads mirrored about the axis, inner nets nearest the axis
    load_length = {float(c["load"]["l"][:-1]) for c in plan["cascodes"].values()}
    if len(load_length) != 1:
        raise RuntimeError("efold_fold: folder loads of unequal length")
    supply_y = load_y + load_length.pop() + 0.13
    for nets, sign in ((left_nets, -1), (right_nets, 1)):
        for i, net in enumerate(nets):
            info = plan["cascodes"][net]
            xc = sign * (CASCODE_PITCH / 2 + i * CASCODE_PITCH)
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
    outer = CASCODE_PITCH / 2 + (max(len(left_nets), len(right_nets)) - 1) * CASCODE_PITCH + 1.9
    base_y = stage_y - 1.14
    draw.metal(2, -outer - 2.0, base_y - 0.1, outer, base_y + 0.1)
    draw.metal(2, -outer - 3.0, base_y - 0.5, -outer - 2.0, base_y + 0.5)
    draw.vias(2, 3, -outer - 3.0, base_y - 0.5, -outer - 2.0, base_y + 0.5)
    draw.port(3, "vcasf", -outer - 3.0, base_y - 0.5, -outer - 2.0, base_y + 0.5)

    # supply: the top bar over the loads, fed down the edges to both followers
    top = supply_y + 0.65
    for sign in (-1, 1):
        draw.metal(4, sign * VCC_TRUNK - 0.5, vcc_ends[sign] - 0.5, sign * VCC_TRUNK + 0.5, top + 0.5)
    draw.metal(5, -VCC_TRUNK - 0.5, top - 0.5, VCC_TRUNK + 0.5, top + 0.5)
    draw.vias(4, 5, -VCC_TRUNK - 0.5, top - 0.5, -VCC_TRUNK + 0.5, top + 0.5)
    draw.vias(4, 5, VCC_TRUNK - 0.5, top - 0.5, VCC_TRUNK + 0.5, top + 0.5)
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
