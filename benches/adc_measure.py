"""Measurements on converter waveforms: code capture, ramp figures, ENOB, transition levels and Vce."""

import math
import re
from pathlib import Path

import numpy as np

LSB = 0.05
CODES = 16
MID = 8


class MeasureError(Exception):
    """The input can't give the figure: missing, garbled or incomplete."""


# waveform files

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has rows that do not match its {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = dict(zip(names, rows.T))
    scale = rows[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path} runs backwards in {names[0]}")
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name} (have {', '.join(table)})") from None


def differential(table, stem):
    """v(STEMp) - v(STEMn), or the column STEM itself."""
    if stem.lower() in table:
        return column(table, stem)
    return column(table, f"v({stem}p)") - column(table, f"v({stem}n)")


# crossings and sampling

def crossings(x, y, direction=0):
    """Interpolated x where y crosses zero; direction +1 rising, -1 falling, 0 both. Returns (x, sign)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.size < 2:
        raise MeasureError("crossings needs two equal vectors of two points or more")
    found = []
    above = y > 0
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        x0, x1, y0, y1 = x[index], x[index + 1], y[index], y[index + 1]
        sign = 1 if y1 > y0 else -1
        if direction and sign != direction:
            continue
        found.append((x0 + (x1 - x0) * (0 - y0) / (y1 - y0), sign))
    return found


def sample(time, signal, instants):
    """Signal values at the given instants, linearly interpolated; an instant outside the record fails."""
    time = np.asarray(time, float)
    instants = np.asarray(instants, float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, signal)


def capture(table, instants, bits=("d3", "d2", "d1", "d0")):
    """Output codes at the given instants, each bit 1 where its pin pair reads positive."""
    time = column(table, "time")
    code = np.zeros(len(instants), dtype=int)
    for bit in bits:
        value = sample(time, differential(table, bit), instants)
        if np.any(np.abs(value) < 0.05):
            raise MeasureError(f"{bit} sits within 50 mV of zero at a capture instant")
        code = code * 2 + (value > 0)
    return code


# ideal converter

def ideal_code(vid):
    """8 + floor(Vid / 50 mV), clamped to 0 to 15."""
    return np.clip(MID + np.floor(np.asarray(vid, float) / LSB + 1e-9), 0, CODES - 1).astype(int)


def align(codes, ideal, most=6):
    """The latency in whole cycles that best matches codes[n + L] to ideal[n], and the aligned pairs."""
    codes, ideal = np.asarray(codes), np.asarray(ideal)
    if codes.size != ideal.size or codes.size <= most + 4:
        raise MeasureError("too few conversions to find the latency")
    scores = [np.mean(np.abs(codes[latency:] - ideal[:ideal.size - latency])) for latency in range(most + 1)]
    latency = int(np.argmin(scores))
    return latency, codes[latency:], ideal[:ideal.size - latency]


# ramp

def ramp_figures(codes, ideal, ramp_count):
    """missing_codes over the whole record, reversals within the ramp part, largest |code - ideal| in LSB."""
    codes, ideal = np.asarray(codes, int), np.asarray(ideal, int)
    if codes.size != ideal.size or codes.size < ramp_count or ramp_count < 2:
        raise MeasureError("the ramp record is shorter than its ramp")
    missing = CODES - len(set(codes.tolist()) & set(range(CODES)))
    steps = np.diff(codes[:ramp_count])
    reversals = int(np.sum(steps < 0))
    error = int(np.max(np.abs(codes - ideal)))
    return {"missing_codes": missing, "reversals": reversals, "max_error_lsb": error}


# sine

def enob(codes, cycles):
    """ENOB by a three-parameter fit at the known coherent frequency of `cycles` periods in the record."""
    codes = np.asarray(codes, float)
    count = codes.size
    if count < 16 or not 0 < cycles < count / 2:
        raise MeasureError("a sine fit needs 16 samples or more and a frequency below Nyquist")
    phase = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(count)])
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ weights
    signal = math.hypot(weights[0], weights[1]) / math.sqrt(2)
    noise = math.sqrt(np.mean(residual ** 2))
    if signal <= 0:
        raise MeasureError("the record holds no sine")
    if noise == 0:
        return math.inf
    sinad = 20 * math.log10(signal / noise)
    return (sinad - 1.76) / 6.02


# static transitions

FINE_THRESHOLDS = {
    "t0": [(-0.35, 1), (-0.15, -1), (0.05, 1), (0.25, -1)],
    "t1": [(-0.30, 1), (-0.10, -1), (0.10, 1), (0.30, -1)],
    "t2": [(-0.25, 1), (-0.05, -1), (0.15, 1), (0.35, -1)],
    "t3": [(-0.20, 1), (0.00, -1), (0.20, 1)],
}


def transition_levels(vid, comparators, window=0.6 * LSB):
    """The 15 transition levels (code k-1 to k at Vid = (k - 8) x 50 mV), each the nearest crossing of its comparator.

    comparators maps t0..t3 to the differential latch outputs over the swept Vid. Mismatch
    in the T/H shifts every level alike, and the corner stretches them all by one factor
    (full scale reads about 6 % wide at fast), so the levels are looked for around the
    ideal ones moved by that offset, read from the falling T3 crossing nearest 0 V, and
    scaled by that factor, read from T3's rising crossings near -200 and +200 mV."""
    for name in FINE_THRESHOLDS:
        if name not in comparators:
            raise MeasureError(f"comparator {name} is missing")
    found_t3 = crossings(vid, comparators["t3"])
    middle = [x for x, s in found_t3 if s == -1 and abs(x) < 2 * LSB]
    if len(middle) != 1:
        raise MeasureError(f"t3 has {len(middle)} falling crossings within 100 mV of 0 V")
    offset = middle[0]
    span = []
    for ideal in (-4 * LSB, 4 * LSB):
        near = [x for x, s in found_t3 if s == 1 and abs(x - ideal - offset) < 2 * LSB]
        if len(near) != 1:
            raise MeasureError(f"t3 has {len(near)} rising crossings within 100 mV of {ideal * 1e3:+.0f} mV")
        span.append(near[0])
    scale = (span[1] - span[0]) / (8 * LSB)
    levels = {}
    for name, thresholds in FINE_THRESHOLDS.items():
        found = crossings(vid, comparators[name])
        for ideal, sign in thresholds:
            near = [x for x, s in found if s == sign and abs(x - ideal * scale - offset) < window]
            if len(near) != 1:
                raise MeasureError(f"{name} has {len(near)} crossings of sign {sign:+d} near {ideal * 1e3:.0f} mV")
            levels[round(ideal / LSB) + MID] = near[0]
    if sorted(levels) != list(range(1, CODES)):
        raise MeasureError("the transition levels do not cover codes 1 to 15")
    return np.array([levels[k] for k in range(1, CODES)])


def dnl_inl(levels):
    """DNL of codes 1..14 and INL of transitions 1..15 in LSB, against the endpoint line."""
    levels = np.asarray(levels, float)
    if levels.size != CODES - 1:
        raise MeasureError("DNL and INL need 15 transition levels")
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if step <= 0:
        raise MeasureError("the transition levels do not rise")
    dnl = np.diff(levels) / step - 1
    inl = (levels - (levels[0] + step * np.arange(levels.size))) / step
    return dnl, inl


def worst(values):
    """The entry of largest magnitude."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasureError("nothing to take the worst of")
    return float(values[np.argmax(np.abs(values))])


# collector-emitter voltage

def vce_max(table, pairs):
    """Largest v(c) - v(e) over the record and over the (name, collector, emitter) probes."""
    if not pairs:
        raise MeasureError("no transistor probes")
    best = (-math.inf, "")
    for name, collector, emitter in pairs:
        volts = ground_or(table, collector) - ground_or(table, emitter)
        if volts.max() > best[0]:
            best = (float(volts.max()), name)
    return best


def ground_or(table, node):
    if node in ("0", "gnd"):
        return np.zeros_like(column(table, "time"))
    return column(table, f"v({node})")


def read_probes(path):
    """Lines 'name collector emitter' of a probe list."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    pairs = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if len(words) != 3 or not re.fullmatch(r"[\w.]+", words[0]):
            raise MeasureError(f"{path}: cannot read '{line}'")
        pairs.append(tuple(words))
    return pairs


# clocked records

def capture_edges(table, clock="clk", skip=0):
    """Rising crossings of the pin clock, less the first `skip`."""
    edges = [x for x, _ in crossings(column(table, "time"), differential(table, clock), direction=1)]
    if len(edges) <= skip + 4:
        raise MeasureError(f"only {len(edges)} rising clock edges in the record")
    return np.array(edges[skip:])


def valid_window(table, instants, pins=("d3", "d2", "d1", "d0", "otr")):
    """Least time from a pin's last change to a capture instant, and from it to the next change."""
    time = column(table, "time")
    changes = np.sort([x for pin in pins for x, _ in crossings(time, differential(table, pin))])
    setup, hold = math.inf, math.inf
    for instant in instants:
        before = changes[changes <= instant]
        after = changes[changes > instant]
        if before.size:
            setup = min(setup, instant - before[-1])
        if after.size:
            hold = min(hold, after[0] - instant)
    return setup, hold


def log_values(path, prefix):
    """{name: value} of the 'name = value' lines of a log whose name starts with prefix."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(rf"\s*({prefix}\w*)\s*=\s*(\S+)", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} is not a number") from None
    return found
