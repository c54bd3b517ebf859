#!/usr/bin/env python3
"""Ramp figures from the converter's output pins, read at the rising edge of CLKP."""

import argparse
import os
import sys
from pathlib import Path

import adc_measure as m


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default="ramp.txt")
    parser.add_argument("--probes", default="vce_probes.txt")
    parser.add_argument("--ramp", type=int, default=80, help="conversions in the ramp part")
    parser.add_argument("--skip", type=int, default=4, help="edges before the stimulus starts")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = m.read_table(folder / arguments.record)
        edges = m.capture_edges(table, "clk", arguments.skip)
        vid = m.sample(table["time"], m.differential(table, "src"), edges)
        codes = m.capture(table, edges)
        otr = m.capture(table, edges, bits=("otr",))
        latency, codes, ideal = m.align(codes, m.ideal_code(vid))
        figures = m.ramp_figures(codes, ideal, arguments.ramp)
        expected_otr = (abs(vid[:len(vid) - latency]) >= 0.4 + 1e-9).astype(int)
        otr_errors = int(sum(otr[latency:] != expected_otr))
        setup, hold = m.valid_window(table, edges)
        vce = m.log_values(folder / "run.log", "vce_")
        if not vce:
            raise m.MeasureError("the log holds no vce_ measures")
    except m.MeasureError as error:
        sys.exit(f"ramp_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"vce_max_v = {max(vce.values()):.4f}")
    print(f"latency_cycles = {latency}")
    print(f"otr_errors = {otr_errors}")
    print(f"pin_setup_ps = {setup * 1e12:.1f}")
    print(f"pin_hold_ps = {hold * 1e12:.1f}")
    print(f"conversions = {len(codes)}")


if __name__ == "__main__":
    main()
