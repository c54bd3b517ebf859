#!/usr/bin/env python3
"""Worst input-referred supply rejection over the comparator thresholds."""

import math
import os
import re
import sys
from pathlib import Path


# the deck looks for each threshold within 80 mV of its nominal value
WINDOW = 0.08
# A point's own operating point must leave its comparator input within 0.1 mV of zero,
# referred to the converter input through the point's own gain. More means that it did not
# land on the sweep that found the threshold. The interpolation on the 5 mV sweep leaves up
# to about 0.03 mV there, which moves no gain that the row reads.
RESIDUAL = 1e-4


def rejection(log_text):
    """[(comparator, vid, dB)] from 'point NAME VID SUPPLY_GAIN INPUT_GAIN THRESHOLD RESIDUAL' lines."""
    found = []
    for line in log_text.splitlines():
        if not line.startswith("point "):
            continue
        words = line.split()
        if len(words) != 7 or not re.fullmatch(r"\w+", words[1]):
            raise ValueError(f"cannot read '{line}'")
        try:
            vid, supply, gain, threshold, residual = (float(word) for word in words[2:])
        except ValueError:
            raise ValueError(f"cannot read '{line}'") from None
        if not (math.isfinite(supply) and math.isfinite(gain)) or supply <= 0 or gain <= 0:
            raise ValueError(f"no finite positive gains in '{line}'")
        if not abs(threshold - vid) <= WINDOW:
            raise ValueError(f"threshold {threshold} lies outside the search window in '{line}'")
        if not abs(residual) / gain <= RESIDUAL:
            raise ValueError(f"the comparator input is {residual * 1e3:.3g} mV off zero at its operating point, "
                             f"{residual / gain * 1e3:.3g} mV at the input, in '{line}'")
        found.append((words[1], vid, 20 * math.log10(gain / supply)))
    return found


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        found = rejection(log.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"psrr_post: {error}")
    if len(found) != 19:
        sys.exit(f"psrr_post: {len(found)} thresholds in the log, not 19")
    name, vid, worst = min(found, key=lambda point: point[2])
    print(f"psrr_db = {worst:.2f}")
    print(f"psrr_worst_vid_mv = {vid * 1e3:.0f}")


if __name__ == "__main__":
    main()
