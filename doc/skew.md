# Comparator latch instant

Every comparator master, fine and coarse, latches at the falling edge of CLKP, when the T/H returns to track. The held value must have settled at the preamp outputs by then, and the new track value must not have reached them yet. The front end has no dead time, so a late latch lets part of the next sample in and costs most at high input frequencies.

The skew bench (benches/skew.sp, `make skew`) measures this margin. It splits the clock tree in two. One efold_clk clocks the T/H and the output flip-flops, and a second one, fed the same clock `delta` later, clocks the comparator latches alone. It converts a 1906.25 MHz sine at -0.5 dBFS (61 cycles in 128 samples) and prints the ENOB. `delta` = 0 is the converter as built. The bench instantiates efold_front and efold_back, so every figure below includes the estimated wire loads of the floorplan (35 fF a side on the comparator clock, 15 fF on the T/H clock and output).

We take the late-latch margin as the largest delta at which the ENOB is still within 0.1 bit of its value at delta = 0. The design aim is at least 20 ps at every corner.

## Result

Schematic, `signoff sim` of the skew bench, one run per delta, on 2026-12-20. The runs marked (a) used the bench of commit 2a9c13a, in which the delayed tree also clocked the output flip-flops. Those marked (b) used the present bench. At delta = +40 ps at typical both versions read 3.845 bits, because the output flip-flops capture the same decisions either way. The earlier bench moved the pins with delta as well, and before the wire loads its run at +60 ps lost a conversion to that shift, so the points beyond +40 ps were run on the present one.

Typical (tt, 3.3 V, 27 C):

| delta (ps) | ENOB at 1906.25 MHz (bits) | run |
|---|---|---|
| 0 | 3.903 | (a) |
| +20 | 3.902 | (a) |
| +30 | 3.928 | (a) |
| +40 | 3.845 | (a) and (b) |
| +50 | 0.298 | (b) |

Slow (ss, wcs passives and HBT, 3.0 V, -20 C):

| delta (ps) | ENOB at 1906.25 MHz (bits) | run |
|---|---|---|
| 0 | 3.958 | (a) |
| +20 | 3.998 | (a) |
| +30 | 4.044 | (a) |
| +40 | 4.022 | (a) |
| +50 | 1.683 | (b) |
| +60 | 0.178 | (b) |

Fast (ff, bcs passives and HBT, 3.6 V, 85 C):

| delta (ps) | ENOB at 1906.25 MHz (bits) | run |
|---|---|---|
| 0 | 3.729 | (a) |
| +20 | 3.722 | (a) |
| +30 | 3.727 | (a) |
| +40 | 0.796 | (a) |

The ideal 4-bit quantizer reads 3.996 bits on the same samples. A figure slightly above it (slow, +30 ps) is not an error: the ENOB of 128 samples of a 4-bit code moves by a few hundredths of a bit with the exact sampling phase.

| Corner | Flat up to | Collapsed at | Late-latch margin |
|---|---|---|---|
| tt | +40 ps | +50 ps | at least 40 ps |
| slow | +40 ps | +50 ps | at least 40 ps |
| fast | +30 ps | +40 ps | at least 30 ps |

Every corner meets the 20 ps aim, so efold_clk and efold_latch were left as they are. The fast corner has the least margin, as expected from its quicker front end, which brings the next track value to the preamps soonest. With the wire loads the typical edge lies between +40 and +50 ps, where it lay between +30 and +40 ps before them. We did not run the loads one at a time, but the direction fits: the loads on the T/H output and the preamp outputs delay the next track value, and only the comparator clock load delays the latch.

The fast corner reads about 0.18 bit less than typical at every delta up to +30 ps, so that loss does not come from the latch instant. The early side was not run again with the wire loads. Before them, a latch 10 ps early cost 0.05 bit at typical.

Each run takes about 570 to 650 s of CPU at typical, 700 to 830 s at slow and 610 to 770 s at fast for 34.2 ns. The temperature start adds about 20 s at typical and slow and 390 to 460 s at fast, where the first start temperatures fail.
