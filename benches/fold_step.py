"""Settling time constants from the small steps written by fold_step.sp."""

import os
import sys

import numpy as np

COLUMNS = ["in", "fa", "fb", "f0", "t0", "t1", "t3"]

# step start (s), then (stage, output, input) for every stage timed on that step
STEPS = [
    (0.5e-9, [("fold", "fa", "in"), ("preamp", "t1", "fa")]),
    (1.5e-9, [("fold", "fb", "in"), ("preamp", "t3", "fb")]),
    (2.5e-9, [("ring", "f0", "in"), ("preamp", "t0", "f0")]),
]

BEFORE = 100e-12
WINDOW = 450e-12
SETTLED = 100e-12


def load(path):
    """Read the wrdata table into a dict of arrays, with time as 'time'."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or any(name not in header for name in COLUMNS):
        raise ValueError(f"{path}: header lacks one of {COLUMNS}")
    if len(rows) < 10 or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: short or ragged table")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: table holds nan or inf")
    data = {name: table[:, k] for k, name in enumerate(header)}
    data["time"] = table[:, 0]
    if np.any(np.diff(data["time"]) <= 0):
        raise ValueError(f"{path}: time is not strictly rising")
    return data


def elmore(time, value, start, window=WINDOW):
    """First moment of a step response: the area above the normalised step.

    The level before the step is the mean over BEFORE ahead of start, the
    final level the mean over the last SETTLED of the window. For a chain of
    linear stages the difference between output and input moments is the sum
    of the time constants in between, whatever the input edge looks like.
    """
    lo, hi = start - BEFORE, start + window
    if time[0] > lo or time[-1] < hi:
        raise ValueError("step window runs past the simulated time")
    inside = (time >= lo) & (time <= hi)
    t, y = time[inside], value[inside]
    initial = np.mean(y[t <= start])
    final = np.mean(y[t >= hi - SETTLED])
    if abs(final - initial) < 1e-4:
        raise ValueError(f"no step at {start * 1e9:.2f} ns")
    error = 1.0 - (y - initial) / (final - initial)
    return float(np.sum(0.5 * (error[1:] + error[:-1]) * np.diff(t)))


def analyse(data):
    """Largest time constant of each stage over the steps, in ps."""
    worst = {}
    report = []
    for start, stages in STEPS:
        for stage, output, source in stages:
            tau = elmore(data["time"], data[output], start) - elmore(data["time"], data[source], start)
            tau_ps = tau * 1e12
            worst[stage] = max(worst.get(stage, -np.inf), tau_ps)
            report.append(f"{output} after {source} at {start * 1e9:.1f} ns: {tau_ps:.2f} ps")
    return worst, report


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "fold_step.txt")
    worst, report = analyse(load(path))
    for line in report:
        print(line)
    print(f"tau_fold_ps = {worst['fold']:.2f}")
    print(f"tau_ring_ps = {worst['ring']:.2f}")
    print(f"tau_preamp_ps = {worst['preamp']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"fold_step: {error}", file=sys.stderr)
        sys.exit(1)
