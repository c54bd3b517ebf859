#!/usr/bin/env python3
"""ENOB of the converter from coherent sine records, codes read at the rising edge of CLKP."""

import argparse
import os
import sys
from pathlib import Path

import adc_measure as m


def figure(folder, record, count, cycles, skip):
    table = m.read_table(folder / record)
    edges = m.capture_edges(table, "clk", skip)
    vid = m.sample(table["time"], m.differential(table, "src"), edges)
    latency, codes, ideal = m.align(m.capture(table, edges), m.ideal_code(vid))
    if len(codes) < count:
        raise m.MeasureError(f"{record} holds {len(codes)} aligned conversions, fewer than {count}")
    return m.enob(codes[:count], cycles), m.enob(ideal[:count], cycles), latency


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--skip", type=int, default=4)
    parser.add_argument("--tone", nargs=3, action="append", metavar=("RECORD", "CYCLES", "NAME"), required=True)
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = [(name, figure(folder, record, arguments.count, int(cycles), arguments.skip)) for record, cycles, name in arguments.tone]
    except (m.MeasureError, ValueError) as error:
        sys.exit(f"sine_post: {error}")
    for name, (bits, ideal, latency) in results:
        print(f"{name} = {bits:.3f}")
        print(f"{name}_ideal = {ideal:.3f}")
        print(f"{name}_latency_cycles = {latency}")


if __name__ == "__main__":
    main()
