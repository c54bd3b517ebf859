#!/usr/bin/env python3
"""Print the converter's codes for the 531.25 MHz sine and plot them with their spectrum.

usage: plot_sine.py RUN_FOLDER OUT.png

Reads sine.txt, the record that benches/sine.sp writes, reads the codes at the rising
edges of CLKP as sine_post.py does, and plots the aligned codes against the ideal codes of
the sampled input, and the spectrum of the codes."""

import sys
from pathlib import Path

import numpy as np

import adc_measure as m

COUNT, CYCLES, SKIP = 128, 17, 4


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip())
    folder, out = Path(argv[1]), Path(argv[2])
    try:
        table = m.read_table(folder / "sine.txt")
        edges = m.capture_edges(table, "clk", SKIP)
        vid = m.sample(table["time"], m.differential(table, "src"), edges)
        latency, codes, ideal = m.align(m.capture(table, edges), m.ideal_code(vid))
        if len(codes) < COUNT:
            raise m.MeasureError(f"only {len(codes)} aligned conversions")
        codes, ideal = codes[:COUNT], ideal[:COUNT]
        bits = m.enob(codes, CYCLES)
    except m.MeasureError as error:
        sys.exit(f"plot_sine: {error}")
    print("codes:", " ".join(f"{int(c)}" for c in codes))
    print(f"latency = {latency} cycles, ENOB = {bits:.3f} bits over {COUNT} samples, {CYCLES} cycles")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), dpi=90)
    index = np.arange(COUNT)
    top.step(index, ideal, where="mid", color="0.6", label="ideal code of the sampled input")
    top.plot(index, codes, ".", color="C0", label="converter code")
    top.set_xlabel("conversion")
    top.set_ylabel("code")
    top.set_ylim(-0.5, 15.5)
    top.legend(loc="upper right", fontsize=8)
    top.set_title(f"531.25 MHz sine at 4 GS/s, extracted core, typical: ENOB {bits:.2f} bits")
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    spectrum_db = 10 * np.log10(spectrum / spectrum.max() + 1e-12)
    bottom.plot(np.arange(spectrum.size) / COUNT * 4.0, spectrum_db, color="C0")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("dB below the tone")
    bottom.set_ylim(-60, 3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot written to {out}")


if __name__ == "__main__":
    main(sys.argv)
