#!/usr/bin/env python3
"""DNL and INL that the drawn ladder straps imply, from what `make layout` printed.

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

STRAP = re.compile(r"^efold_fold strap ([pn])(\d+): ([0-9.]+) ohm$")


def read_straps(text):
    """{"p": [ohm for p0..p8], "n": [...]} from the layout script's printed lines."""
    found = {"p": {}, "n": {}}
    for line in text.splitlines():
        match = STRAP.match(line.strip())
        if match:
            side, tap, ohm = match.group(1), int(match.group(2)), float(match.group(3))
            if tap in found[side]:
                raise ValueError(f"strap {side}{tap} printed twice")
            found[side][tap] = ohm
    straps = {}
    for side, values in found.items():
        if sorted(values) != list(range(TAPS)):
            raise ValueError(f"straps of the {side} ladder: found taps {sorted(values)}, need 0 to {TAPS - 1}")
        straps[side] = [values[tap] for tap in range(TAPS)]
    return straps


def levels(straps):
    """The 15 transition levels (V of converter input) of ladders whose steps carry the straps.

    Each strap runs between the contact rows of two segments with its tap in the middle,
    so a step holds half of the strap above it and half of the one below. Pair k crosses
    where p(k) meets n(8 - k); the ring's crossings sit halfway between two folder crossings,
    because its own straps are all equal."""
    sums = {}
    for side in "pn":
        steps = [STEP_OHM + (straps[side][k - 1] + straps[side][k]) / 2 for k in range(1, TAPS)]
        sums[side] = np.concatenate(([0.0], np.cumsum(steps)))
    folder = np.array([(sums["p"][k] - sums["n"][TAPS - 1 - k]) for k in range(TAPS)]) * LADDER_MA * 1e-3 / TH_GAIN
    middle = (folder[:-1] + folder[1:]) / 2
    return np.sort(np.concatenate((folder[1:-1], middle)))


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__.strip())
    try:
        with open(argv[1]) as handle:
            found = levels(read_straps(handle.read()))
        dnl, inl = m.dnl_inl(found)
    except (OSError, ValueError, m.MeasureError) as error:
        sys.exit(f"strap_inl: {error}")
    print(f"strap_dnl_lsb = {abs(m.worst(dnl)):.4f}")
    print(f"strap_inl_lsb = {abs(m.worst(inl)):.4f}")
    print(f"strap_full_scale_mv = {(found[-1] - found[0]) * 1e3:.3f}")


if __name__ == "__main__":
    main(sys.argv)
