#!/usr/bin/env python3
"""DNL and INL from the DC transition levels of the fine comparator masters.

usage: dnl_post.py [--ladder PRINTED.txt]

With --ladder, the levels also take the drawn ladders' wire resistance (straps, contact rows
and end taps, as layout/core.py prints them), which the capacitance-only extraction leaves out."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import adc_measure as m
import strap_inl


def ladder_shift(path):
    """Move of each of the 15 levels by the drawn ladder against the schematic's, in volts."""
    with open(path) as handle:
        drawn = strap_inl.read_ladders(handle.read())
    schematic = {side: {"steps": [strap_inl.KIT_CONTACT_OHM] * (strap_inl.TAPS - 1), "feeds": drawn[side]["feeds"]}
                 for side in "pn"}
    return strap_inl.levels(drawn) - strap_inl.levels(schematic)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ladder")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = m.read_table(folder / "dnl.txt")
        vid = m.differential(table, "src")
        comparators = {f"t{k}": m.differential(table, f"m{k}") for k in range(4)}
        levels = m.transition_levels(vid, comparators)
        shift = np.zeros_like(levels)
        if arguments.ladder:
            shift = ladder_shift(arguments.ladder)
        levels = levels + shift
        dnl, inl = m.dnl_inl(levels)
        held = m.crossings(vid, m.differential(table, "th"))
        if len(held) != 1:
            raise m.MeasureError(f"the T/H output crosses zero {len(held)} times over the sweep")
    except (OSError, ValueError, m.MeasureError) as error:
        sys.exit(f"dnl_post: {error}")
    if arguments.ladder:
        print(f"ladder_shift_max_mv = {max(abs(shift)) * 1e3:.4f}")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    print(f"dnl_max_lsb = {abs(m.worst(dnl)):.4f}")
    print(f"inl_max_lsb = {abs(m.worst(inl)):.4f}")
    print(f"lsb_mv = {step * 1e3:.3f}")
    print(f"offset_mv = {(levels[7] - 0.0) * 1e3:.3f}")
    print(f"th_offset_mv = {held[0][0] * 1e3:.3f}")
    print(f"level_spread_mv = {max(abs(levels - (-0.4 + 0.05 * (1 + m.np.arange(15))))) * 1e3:.3f}")


if __name__ == "__main__":
    main()
