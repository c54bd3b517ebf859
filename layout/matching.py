"""Centroids of the two sides of every matched npn13G2 pair in a drawn cell, traced in its GDS.

A unit's pair is the net on its emitter and its side the net on its base, both found by
following metal and vias from the unit's pins, so a unit placed out of the common-centroid
order shows here although LVS passes it. A transistor alone on its emitter net (a follower
or a cascode) belongs to no pair."""

import argparse
import sys

import klayout.db as db

METALS = [8, 10, 30, 50, 67]
VIAS = [19, 29, 49, 66]
TEXT = 25

# pins of an npn13G2 Nx=1, relative to its origin
EMITTER = db.DPoint(0.0, 0.0)
BASE = db.DPoint(0.0, -1.14)

TOLERANCE_UM = 0.001


def pairs(path, cell_name):
    """{pair: {side: [unit positions]}}, pairs and sides named by their nets."""
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell_name)
    if top is None:
        raise ValueError(f"{path}: no cell {cell_name}")
    units = [inst.dcplx_trans for inst in top.each_inst() if inst.cell.name.startswith("npn13G2")]
    if not units:
        raise ValueError(f"{path}: {cell_name} holds no npn13G2 unit")

    top.flatten(-1, True)
    trace = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = []
    for level, number in enumerate(METALS, 1):
        metal = trace.make_layer(layout.layer(number, 0), f"metal{level}")
        label = trace.make_text_layer(layout.layer(number, TEXT), f"label{level}")
        trace.connect(metal)
        trace.connect(metal, label)
        metals.append(metal)
    for level, number in enumerate(VIAS):
        via = trace.make_layer(layout.layer(number, 0), f"via{level + 1}")
        trace.connect(via)
        trace.connect(metals[level], via)
        trace.connect(via, metals[level + 1])
    trace.extract_netlist()

    found = {}
    for trans in units:
        emitter = trace.probe_net(metals[1], trans * EMITTER)
        base = trace.probe_net(metals[0], trans * BASE)
        if emitter is None or base is None:
            raise ValueError(f"{path}: unit at {trans.disp} has an unconnected pin")
        sides = found.setdefault(emitter.expanded_name(), {})
        sides.setdefault(base.expanded_name(), []).append(trans.disp)
    return {pair: sides for pair, sides in found.items() if sum(map(len, sides.values())) > 1}


def centroid(points):
    return (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))


def check(found):
    """Problems with the matching, as lines of text; none for a good layout."""
    problems = []
    for pair, sides in sorted(found.items()):
        names = sorted(sides)
        if len(names) != 2:
            problems.append(f"pair on {pair}: {len(names)} sides ({', '.join(names)})")
            continue
        first, second = (sides[name] for name in names)
        if len(first) != len(second):
            problems.append(f"pair on {pair}: {len(first)} units on {names[0]}, {len(second)} on {names[1]}")
        (x1, y1), (x2, y2) = centroid(first), centroid(second)
        if abs(x1 - x2) > TOLERANCE_UM or abs(y1 - y2) > TOLERANCE_UM:
            problems.append(
                f"pair on {pair}: centroid of {names[0]} at ({x1:.3f}, {y1:.3f}), "
                f"of {names[1]} at ({x2:.3f}, {y2:.3f})"
            )
    return problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args()
    found = pairs(args.gds, args.cell)
    for pair, sides in sorted(found.items()):
        for side, points in sorted(sides.items()):
            x, y = centroid(points)
            print(f"{args.cell} pair on {pair}, side {side}: {len(points)} units, centroid ({x:.3f}, {y:.3f}) um")
    problems = check(found)
    for line in problems:
        print(line, file=sys.stderr)
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"matching: {error}", file=sys.stderr)
        sys.exit(1)
