"""Fine comparator thresholds from the DC sweep written by fine_dc.sp."""

import os
import sys

import numpy as np

LSB_MV = 50.0

# ideal crossings in Vid (mV) and their direction, +1 rising and -1 falling
IDEAL = {
    "t0": [(-350, +1), (-150, -1), (50, +1), (250, -1)],
    "t1": [(-300, +1), (-100, -1), (100, +1), (300, -1)],
    "t2": [(-250, +1), (-50, -1), (150, +1), (350, -1)],
    "t3": [(-400, -1), (-200, +1), (0, -1), (200, +1), (400, -1)],
}

# preamp input for each output
INPUTS = {"t0": "f0", "t1": "f1", "t2": "f2", "t3": "f3"}

COLUMNS = ["in", "f0", "f1", "f2", "f3", "t0", "t1", "t2", "t3"]


def load(path):
    """Read the wrdata table into a dict of arrays, with the sweep as 'vid' in mV."""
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
    data["vid"] = table[:, 0] * 1000.0
    if np.any(np.diff(data["vid"]) <= 0):
        raise ValueError(f"{path}: sweep is not strictly rising")
    return data


def find_crossings(x, y, band):
    """Zero crossings of y(x) as (x, direction) pairs.

    A crossing counts only once y has left the band -band..+band on one side
    and reached beyond it on the other, so that chatter near zero in a
    flat stretch gives no extra crossings. The position is the mean of the
    linearly interpolated sign changes inside that stretch.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise ValueError("x and y must be equal vectors of two or more points")
    if band < 0:
        raise ValueError("band must not be negative")

    crossings = []
    side = 0
    left = None
    for k, value in enumerate(y):
        if value > band:
            here = 1
        elif value < -band:
            here = -1
        else:
            continue
        if side and here != side:
            segment = slice(left, k + 1)
            xs, ys = x[segment], y[segment]
            changes = []
            for i in range(len(ys) - 1):
                if ys[i] == 0.0:
                    changes.append(xs[i])
                elif ys[i] * ys[i + 1] < 0:
                    changes.append(xs[i] - ys[i] * (xs[i + 1] - xs[i]) / (ys[i + 1] - ys[i]))
            crossings.append((float(np.mean(changes)), here))
        side = here
        left = k
    return crossings


def threshold_error(found, ideal, span):
    """Largest distance between found and ideal crossings of one signal.

    Every ideal crossing is matched to the nearest found one of the same
    direction and every found crossing to the nearest ideal one, so a
    missing and an extra crossing both show. A crossing without any
    partner counts as the whole sweep span.
    """
    worst = 0.0
    for ours, theirs in ((ideal, found), (found, ideal)):
        for position, direction in ours:
            partners = [p for p, d in theirs if d == direction]
            distance = min(abs(p - position) for p in partners) if partners else span
            worst = max(worst, distance)
    return worst


def slope_at(x, y, position):
    """dy/dx at position, from the two samples on either side."""
    k = int(np.clip(np.searchsorted(x, position), 2, len(x) - 2))
    segment = slice(k - 2, k + 2)
    return float(np.polyfit(x[segment], y[segment], 1)[0])


def analyse(data, band=0.002):
    vid = data["vid"]
    span = vid[-1] - vid[0]
    results = {"crossings": 0, "error_mv": 0.0, "preamp_gain": np.inf, "fold_gain": np.inf}
    report = []
    for name, ideal in IDEAL.items():
        found = find_crossings(vid, data[name], band)
        results["crossings"] += len(found)
        results["error_mv"] = max(results["error_mv"], threshold_error(found, ideal, span))
        for position, direction in found:
            gain = slope_at(vid, data[name], position) / slope_at(vid, data[INPUTS[name]], position)
            results["preamp_gain"] = min(results["preamp_gain"], gain)
            if name in ("t1", "t3"):
                fold = abs(slope_at(vid, data[INPUTS[name]], position) / slope_at(vid, data["in"], position))
                results["fold_gain"] = min(results["fold_gain"], fold)
            report.append(f"{name} {'up' if direction > 0 else 'down'} at {position:.2f} mV")
    if not np.isfinite(results["preamp_gain"]):
        results["preamp_gain"] = 0.0
    if not np.isfinite(results["fold_gain"]):
        results["fold_gain"] = 0.0
    return results, report


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "fine_dc.txt")
    results, report = analyse(load(path))
    for line in report:
        print(line)
    print(f"crossings = {results['crossings']}")
    print(f"threshold_error_lsb = {results['error_mv'] / LSB_MV:.4f}")
    print(f"preamp_gain = {results['preamp_gain']:.3f}")
    print(f"fold_gain = {results['fold_gain']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"fine_dc: {error}", file=sys.stderr)
        sys.exit(1)
