#!/usr/bin/env python3
"""Post script of the logic bench: output codes, latency and setup slack."""

import math
import os
import sys

import numpy as np

import logic_patterns as patterns

INPUTS = ["t0", "t1", "t2", "t3", "coarse_c", "coarse_d", "coarse_g", "coarse_h"]
NEXT = ["next3", "next2", "next1", "next0", "next_otr"]
OUTPUTS = ["out3", "out2", "out1", "out0", "out_otr"]
COLUMNS = ["time", "clock"] + INPUTS + NEXT + OUTPUTS + ["probe_d", "probe_q"]
LATENCIES = (1, 2, 3)
LEVEL_MIN_V = 0.1


class BenchError(Exception):
    pass


def load(path):
    """Columns of the wrdata file, by name."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise BenchError(f"{path} lacks {', '.join(missing)}")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path} is garbled: {error}") from error
    if table.shape[0] < 10 or table.shape[1] != len(header):
        raise BenchError(f"{path} has {table.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path} has a bad time axis or non-finite values")
    return {name: table[:, header.index(name)] for name in COLUMNS}


def crossings(time, signal, direction=0):
    """Zero crossings, linearly interpolated; direction +1 rising, -1 falling."""
    below = signal < 0
    index = np.nonzero(below[:-1] != below[1:])[0]
    if direction > 0:
        index = index[below[index]]
    elif direction < 0:
        index = index[~below[index]]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * v0 / (v0 - v1)


def cycle_of(instant, period):
    return int(round(instant / period))


def sampled_words(data, period):
    """Output code and OTR at every rising clock edge, by cycle number."""
    words = {}
    for instant in crossings(data["time"], data["clock"], +1):
        levels = [np.interp(instant, data["time"], data[name]) for name in OUTPUTS]
        if min(abs(level) for level in levels) < LEVEL_MIN_V:
            words[cycle_of(instant, period)] = None
            continue
        bits = [int(level > 0) for level in levels]
        code = bits[0] * 8 + bits[1] * 4 + bits[2] * 2 + bits[3]
        words[cycle_of(instant, period)] = (code, bits[4])
    return words


def check_stimulus(data, sequence, period, delay):
    """The applied comparator words must be the pattern list, cycle by cycle."""
    for cycle, word in enumerate(sequence):
        instant = (cycle + 1) * period + delay
        for name, key in zip(INPUTS, patterns.INPUTS):
            level = np.interp(instant, data["time"], data[name])
            if abs(level) < LEVEL_MIN_V or int(level > 0) != word["bits"][key]:
                raise BenchError(f"input {name} in cycle {cycle} does not match the pattern list")


def count_errors(words, sequence):
    """Best whole-cycle latency and the wrong codes at it."""
    best = None
    for latency in LATENCIES:
        errors = 0
        for cycle, word in enumerate(sequence):
            sample = cycle + latency
            if sample not in words:
                raise BenchError(f"no sample at cycle {sample}, the run is too short")
            if words[sample] != (word["code"], word["otr"]):
                errors += 1
        if best is None or errors < best[1]:
            best = (latency, errors)
    return best


def setup_time(data):
    """Largest D-to-Q delay of the transparent probe latch, either edge."""
    delays = []
    q_edges = {+1: crossings(data["time"], data["probe_q"], +1),
               -1: crossings(data["time"], data["probe_q"], -1)}
    for direction in (+1, -1):
        for edge in crossings(data["time"], data["probe_d"], direction):
            later = q_edges[direction][q_edges[direction] > edge]
            if later.size:
                delays.append(later[0] - edge)
    rising = crossings(data["time"], data["probe_d"], +1).size
    falling = crossings(data["time"], data["probe_d"], -1).size
    if rising == 0 or falling == 0 or len(delays) != rising + falling:
        raise BenchError("the setup probe did not switch on both edges")
    return max(delays)


def worst_slack(data, period, setup):
    """Latch instant minus last D crossing minus setup, worst over cycles and bits."""
    worst = math.inf
    for latch in crossings(data["time"], data["clock"], -1):
        for name in NEXT:
            edges = crossings(data["time"], data[name])
            edges = edges[(edges > latch - period) & (edges <= latch)]
            if edges.size:
                worst = min(worst, latch - edges[-1] - setup)
    if math.isinf(worst):
        raise BenchError("no flip-flop input switched")
    return worst


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "logic.txt")
    period = patterns.PERIOD_PS * 1e-12
    delay = patterns.DATA_DELAY_PS * 1e-12
    sequence = patterns.sequence()
    try:
        data = load(path)
        check_stimulus(data, sequence, period, delay)
        latency, errors = count_errors(sampled_words(data, period), sequence)
        setup = setup_time(data)
        slack = worst_slack(data, period, setup)
    except BenchError as error:
        print(f"logic_check: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"latency_cycles = {latency}")
    print(f"words = {len(sequence)}")
    print(f"setup_ps = {setup * 1e12:.2f}")
    print(f"slack_ps = {slack * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
