"""Comparator patterns for the logic bench, with their expected codes."""

import math
import sys

PERIOD_PS = 250.0
DATA_DELAY_PS = 20.0
DATA_EDGE_PS = 33.0
CLOCK_EDGE_PS = 40.0
SWING_V = 0.3
COARSE_SPREAD_MV = 75.0
LSB_MV = 50.0

INPUTS = ["t0", "t1", "t2", "t3", "c", "d", "g", "h"]
COARSE = {"d": -100.0, "c": 100.0, "h": -300.0, "g": 300.0}

# crossings of the fine comparators, each with the value just above it
FINE = {
    "t0": [(-350, 1), (-150, 0), (50, 1), (250, 0)],
    "t1": [(-300, 1), (-100, 0), (100, 1), (300, 0)],
    "t2": [(-250, 1), (-50, 0), (150, 1), (350, 0)],
    "t3": [(-400, 0), (-200, 1), (0, 0), (200, 1), (400, 0)],
}
FINE_BELOW = {"t0": 0, "t1": 0, "t2": 0, "t3": 1}


def fine_bit(name, vid_mv):
    value = FINE_BELOW[name]
    for crossing, above in FINE[name]:
        if vid_mv > crossing:
            value = above
    return value


def ideal_code(vid_mv):
    code = 8 + math.floor(vid_mv / LSB_MV)
    return min(max(code, 0), 15), int(abs(vid_mv) > 8 * LSB_MV)


def coarse_choices(low_mv, high_mv, threshold_mv):
    """Values a coarse comparator may give for inputs in (low, high)."""
    choices = []
    if low_mv < threshold_mv + COARSE_SPREAD_MV:
        choices.append(0)
    if high_mv > threshold_mv - COARSE_SPREAD_MV:
        choices.append(1)
    return choices


def encode(bits):
    """Reference equations of the encoder, on one comparator word."""
    t0, t1, t2, t3 = bits["t0"], bits["t1"], bits["t2"], bits["t3"]
    b2 = t3
    b1 = t1 ^ t3
    b0 = t0 ^ t2 ^ b1
    e = ((1 - t3) | bits["c"]) & bits["d"]
    hi = bits["g"] & (1 - t3)
    lo = (1 - bits["h"]) & t3
    code = (e << 3) | (b2 << 2) | (b1 << 1) | b0
    if hi:
        code = 15
    if lo:
        code = 0
    return code, hi | lo


def pattern(vid_mv, flipped=None):
    """Comparator word for an input, with one coarse comparator off nominal."""
    bits = {name: fine_bit(name, vid_mv) for name in FINE}
    for name, threshold in COARSE.items():
        bits[name] = int(vid_mv > threshold)
    if flipped is not None:
        bits[flipped] = 1 - bits[flipped]
    code, otr = ideal_code(vid_mv)
    return {"vid_mv": vid_mv, "flipped": flipped, "bits": bits,
            "code": code, "otr": otr}


def nominal(code):
    return pattern((code - 8) * LSB_MV + LSB_MV / 2)


def offset(code):
    """The other coarse word that a code allows with thresholds 75 mV off."""
    low = (code - 8) * LSB_MV
    high = low + LSB_MV
    for name, threshold in COARSE.items():
        if len(coarse_choices(low, high, threshold)) == 2:
            return pattern(low + LSB_MV / 2, flipped=name)
    raise ValueError(f"code {code} allows no second coarse word")


def sequence():
    """Bench order: a rising ramp, large jumps, the offset words, over-range."""
    cycles = [nominal(code) for code in range(16)]
    cycles += [nominal(0), nominal(15), pattern(800.0), nominal(0),
               pattern(-800.0), nominal(15), nominal(8), nominal(7)]
    for low in range(8):
        cycles += [offset(low), offset(15 - low)]
    cycles += [pattern(425.0), pattern(-425.0)]
    return cycles


IDLE = nominal(8)


def pwl_points(levels):
    """Breakpoints (s, V below VCC) for one pin, given its level each cycle."""
    points = [(0.0, levels[0])]
    previous = levels[0]
    for index, level in enumerate(levels[1:]):
        if level == previous:
            continue
        centre = (index + 0.5) * PERIOD_PS + DATA_DELAY_PS
        points.append((centre - DATA_EDGE_PS / 2, previous))
        points.append((centre + DATA_EDGE_PS / 2, level))
        previous = level
    return points


def stimulus_lines():
    """Bench sources for the comparator words, one PWL a pin, from VCC."""
    words = [IDLE] + sequence()
    lines = []
    for name in INPUTS:
        for side in ("p", "n"):
            levels = []
            for word in words:
                bit = word["bits"][name]
                high = bit if side == "p" else 1 - bit
                levels.append(0.0 if high else -SWING_V)
            pairs = [f"{t:g}p {v:g}" for t, v in pwl_points(levels)]
            lines.append(f"v{name}{side} {name}{side}s vcc pwl(")
            for start in range(0, len(pairs), 6):
                lines.append("+ " + " ".join(pairs[start:start + 6]))
            lines.append("+ )")
    return lines


def stop_ps(latency_max=3):
    return (len(sequence()) + latency_max) * PERIOD_PS + 20.0


if __name__ == "__main__":
    for line in stimulus_lines():
        print(line)
    print(f"* stop at {stop_ps():g} ps", file=sys.stderr)
