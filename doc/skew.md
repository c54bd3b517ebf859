# Comparator latch instant

Every comparator master, fine and coarse, latches at the falling edge of CLKP, when the T/H returns to track. The held value must have settled at the preamp outputs by then, and the new track value must not have reached them yet. The front end has no dead time, so a late latch lets part of the next sample in and costs most at high input frequencies.

The skew bench (benches/skew.sp, `make skew`) checks this margin. It splits the clock tree in two: one efold_clk clocks the T/H, and a second one, fed the same clock `delta` later, clocks the comparators and the output flip-flops. It converts a 1906.25 MHz sine at -0.5 dBFS (61 cycles in 128 samples) and prints the ENOB. `delta` = 0 is the converter as built.

## Result

Schematic, typical corner, `make skew` run of 2026-12-20 (signoff sim, one run per delta):

| delta (ps) | ENOB at 1906.25 MHz (bits) |
|---|---|
| -10 | 3.867 |
| 0 | 3.917 |
| +10 | 3.917 |
| +20 | 3.928 |
| +30 | 3.928 |
SKEW_EXTENSION

The ideal 4-bit quantizer reads 3.996 bits on the same samples. Each run takes about 560 s of CPU for 34.2 ns.
