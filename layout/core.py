# errfreefold core cells from the kit's PCells, run by make layout under klayout -zz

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

VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_ENCLOSURE = 0.05

# cells whose drawing waits for their circuit
NOT_DRAWN = ["efold_fold"]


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
    if sorted(sheet) != [1, 2, 3, 4, 5] or sorted(via) != [1, 2, 3, 4]:
        raise RuntimeError(f"{ITF}: metal or via resistance missing")
    return sheet, via


class Drawing:
    """One cell under construction, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.wires = {}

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
        pitch = VIA_SIZE + VIA_SPACE
        columns = max(1, int((x2 - x1 - 2 * VIA_ENCLOSURE - VIA_SIZE) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * VIA_ENCLOSURE - VIA_SIZE) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2 - VIA_SIZE / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2 - VIA_SIZE / 2
        for level in range(bottom, top + 1):
            self.metal(level, x1, y1, x2, y2)
        for level in range(bottom, top):
            for i in range(columns):
                for j in range(rows):
                    x = snap(x0 + i * pitch)
                    y = snap(y0 + j * pitch)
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
    draw = Drawing(layout, "efold_preamp")
    nets = {"A": ("outn", "inp"), "B": ("outp", "inn")}
    span = unit_x(7) + 2.0

    # buses, collectors above and bases below the row
    collector_y = crossed_buses(draw, ("outp", "outn"), 3.0, 5.0, -span, span)
    base_y = crossed_buses(draw, ("inp", "inn"), -3.0, -5.0, -span, span)

    # input pair, one row in common-centroid order
    for index, side in enumerate(CENTROID_ORDER):
        x = unit_x(index)
        draw.place("npn13G2", {"Nx": 1}, x, 0.0)
        collector, base = nets[side]
        c = NPN_COLLECTOR
        b = NPN_BASE
        draw.vias(1, 2, x + c[0], c[1] + 0.02, x + c[2], c[3] - 0.02)
        draw.vias(1, 2, x + b[0], b[1] + 0.02, x + b[2], b[3] - 0.02)
        stub(draw, x, c[1] + 0.02, collector_y(collector, x))
        stub(draw, x, b[3] - 0.02, base_y(base, x))

    # emitters joined on Metal2, the tail riser at the axis
    draw.metal(2, unit_x(0), -0.3, unit_x(7), 0.3)
    tail_y = -6.0
    draw.metal(2, -0.25, tail_y - 0.25, 0.25, 0.0)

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

    # loads, mirrored about the axis
    load = {"w": "2u", "l": "3.3u"}
    load_y = 6.8
    for net, x in (("outp", -6.6), ("outn", 6.6)):
        draw.place("rppd", load, x - 1.0, load_y)
        draw.vias(1, 2, x - 0.96, load_y - 0.41, x + 0.96, load_y - 0.15)
        stub(draw, x, load_y - 0.41, collector_y(net, x), landing=1.92)
        draw.vias(1, 3, x - 0.96, load_y + 3.45, x + 0.96, load_y + 3.71)
    draw.metal(3, -7.56, load_y + 3.45, 7.56, load_y + 3.71)

    # ports on Metal3
    draw.port(3, "vcc", -1.0, load_y + 3.45, 1.0, load_y + 3.71)
    draw.port(3, "outp", -span, collector_y("outp", -span) - 0.25, -span + 1.0, collector_y("outp", -span) + 0.25)
    draw.port(3, "outn", span - 1.0, collector_y("outn", span) - 0.25, span, collector_y("outn", span) + 0.25)
    draw.port(3, "inp", -span, base_y("inp", -span) - 0.25, -span + 1.0, base_y("inp", -span) + 0.25)
    draw.port(3, "inn", span - 1.0, base_y("inn", span) - 0.25, span, base_y("inn", span) + 0.25)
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


def main():
    out = globals().get("out", "build/gds")
    os.makedirs(out, exist_ok=True)
    sheet, via = kit_resistance()
    for builder in (draw_preamp, draw_interp):
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        draw = builder(layout)
        for (kind, net), parts in sorted(draw.wires.items()):
            print(f"{draw.cell.name} {kind} {net}: {resistance(parts, sheet, via):.3f} ohm")
        path = os.path.join(out, draw.cell.name + ".gds")
        layout.write(path)
        print(f"wrote {path}")
    for name in NOT_DRAWN:
        print(f"{name}: not drawn")


main()
