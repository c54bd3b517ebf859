#!/usr/bin/env python3
"""DNL and INL that the drawn ladder resistance implies, from what `make layout` printed.

usage: strap_inl.py PRINTED.txt"""

import re
import sys

import numpy as np

import adc_measure as m

# ladder step of the schematic, its current and the T/H gain ahead of it
STEP_OHM = 9.375
LADDER_MA = 4.0
TH_GAIN = 0.75
TAPS = 9

# The kit's rppd model keeps its contact share of the end resistance (rqrc, 4.5 ohm um) in the
# schematic's step, and the layout script counts the drawn contact rows in its place.
SEGMENT_WIDTH_UM = 40.0
KIT_CONTACT_OHM = 2 * 4.5 / SEGMENT_WIDTH_UM

LINE = re.compile(r"^efold_fold (step|feed) ([pn])(\d+): (\S+) ohm$")


def read_ladders(text):
    """{"p": {"steps": [ohm for steps 1..8], "feeds": (follower, cascode)}, "n": ...} from the printed lines.

    A step is what the drawing adds between tap k - 1 and tap k besides the segment's body,
    and a feed lies between an end tap and the follower or cascode, outside every step."""
    found = {(kind, side): {} for kind in ("step", "feed") for side in "pn"}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        kind, side, tap, value = match.group(1), match.group(2), int(match.group(3)), match.group(4)
        try:
            ohm = float(value)
        except ValueError:
            raise ValueError(f"{kind} {side}{tap}: {value!r} is no resistance") from None
        if not np.isfinite(ohm) or (kind == "feed" and ohm < 0):
            raise ValueError(f"{kind} {side}{tap}: {value} ohm")
        if tap in found[(kind, side)]:
            raise ValueError(f"{kind} {side}{tap} printed twice")
        found[(kind, side)][tap] = ohm
    ladders = {}
    for side in "pn":
        steps, feeds = found[("step", side)], found[("feed", side)]
        if sorted(steps) != list(range(1, TAPS)):
            raise ValueError(f"steps of the {side} ladder: found {sorted(steps)}, need 1 to {TAPS - 1}")
        if sorted(feeds) != [0, TAPS - 1]:
            raise ValueError(f"feeds of the {side} ladder: found {sorted(feeds)}, need 0 and {TAPS - 1}")
        ladders[side] = {"steps": [steps[k] for k in range(1, TAPS)], "feeds": (feeds[0], feeds[TAPS - 1])}
    return ladders


def levels(ladders):
    """The 15 transition levels (V of converter input) of the drawn ladders.

    Pair k crosses where p(k) meets n(8 - k). The ring's crossings sit halfway between two
    folder crossings, because its own straps are all equal."""
    sums = {}
    for side in "pn":
        steps = STEP_OHM - KIT_CONTACT_OHM + np.asarray(ladders[side]["steps"])
        sums[side] = np.concatenate(([0.0], np.cumsum(steps)))
    folder = np.array([(sums["p"][k] - sums["n"][TAPS - 1 - k]) for k in range(TAPS)]) * LADDER_MA * 1e-3 / TH_GAIN
    middle = (folder[:-1] + folder[1:]) / 2
    return np.sort(np.concatenate((folder[1:-1], middle)))


def ladder_ohm(ladders, side):
    """Everything in the ladder current's path from the follower's emitter to the cascode's collector."""
    ladder = ladders[side]
    return sum(ladder["feeds"]) + (TAPS - 1) * (STEP_OHM - KIT_CONTACT_OHM) + sum(ladder["steps"])


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__.strip())
    try:
        with open(argv[1]) as handle:
            ladders = read_ladders(handle.read())
        found = levels(ladders)
        dnl, inl = m.dnl_inl(found)
    except (OSError, ValueError, m.MeasureError) as error:
        sys.exit(f"strap_inl: {error}")
    print(f"strap_dnl_lsb = {abs(m.worst(dnl)):.4f}")
    print(f"strap_inl_lsb = {abs(m.worst(inl)):.4f}")
    print(f"strap_full_scale_mv = {(found[-1] - found[0]) * 1e3:.3f}")
    for side in "pn":
        print(f"ladder_{side}_ohm = {ladder_ohm(ladders, side):.3f}")


if __name__ == "__main__":
    main(sys.argv)
