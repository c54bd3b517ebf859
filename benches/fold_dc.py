"""Folder A and B crossings from the DC sweep written by fold_dc.sp."""

import os
import sys

import numpy as np

from fine_dc import IDEAL, find_crossings, threshold_error

# each folder output and the comparator whose crossings it sets
OUTPUTS = {"a": "t1", "b": "t3"}


def load(path):
    """Read the wrdata table into a dict of arrays, with the sweep as 'vid' in mV."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or any(name not in header for name in OUTPUTS):
        raise ValueError(f"{path}: header lacks one of {sorted(OUTPUTS)}")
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


def analyse(data, band=0.002):
    """Count of crossings and the largest distance (mV of converter input) of any from its ideal place."""
    vid = data["vid"]
    span = vid[-1] - vid[0]
    count = 0
    error = 0.0
    report = []
    for output, comparator in OUTPUTS.items():
        found = find_crossings(vid, data[output], band)
        count += len(found)
        error = max(error, threshold_error(found, IDEAL[comparator], span))
        for position, direction in found:
            report.append(f"{output} {'up' if direction > 0 else 'down'} at {position:.3f} mV")
    return count, error, report


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "fold_dc.txt")
    count, error, report = analyse(load(path))
    for line in report:
        print(line)
    print(f"crossings = {count}")
    print(f"error_mv = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"fold_dc: {error}", file=sys.stderr)
        sys.exit(1)
