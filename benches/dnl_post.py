#!/usr/bin/env python3
"""DNL and INL from the DC transition levels of the fine comparator masters."""

import os
import sys
from pathlib import Path

import adc_measure as m


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = m.read_table(folder / "dnl.txt")
        vid = m.differential(table, "src")
        comparators = {f"t{k}": m.differential(table, f"m{k}") for k in range(4)}
        levels = m.transition_levels(vid, comparators)
        dnl, inl = m.dnl_inl(levels)
        held = m.crossings(vid, m.differential(table, "th"))
        if len(held) != 1:
            raise m.MeasureError(f"the T/H output crosses zero {len(held)} times over the sweep")
    except m.MeasureError as error:
        sys.exit(f"dnl_post: {error}")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    print(f"dnl_max_lsb = {abs(m.worst(dnl)):.4f}")
    print(f"inl_max_lsb = {abs(m.worst(inl)):.4f}")
    print(f"lsb_mv = {step * 1e3:.3f}")
    print(f"offset_mv = {(levels[7] - 0.0) * 1e3:.3f}")
    print(f"th_offset_mv = {held[0][0] * 1e3:.3f}")
    print(f"level_spread_mv = {max(abs(levels - (-0.4 + 0.05 * (1 + m.np.arange(15))))) * 1e3:.3f}")


if __name__ == "__main__":
    main()
