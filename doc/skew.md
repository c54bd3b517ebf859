# Comparator latch instant

Every comparator master, fine and coarse, latches at the falling edge of CLKP, when the T/H returns to track. The held value must have settled at the preamp outputs by then, and the new track value must not have reached them yet. The front end has no dead time, so a late latch lets part of the next sample in and costs most at high input frequencies.

The skew bench (benches/skew.sp, `make skew`) checks this margin. It splits the clock tree in two: one efold_clk clocks the T/H, and a second one, fed the same clock `delta` later, clocks the comparators and the output flip-flops. It converts a 1906.25 MHz sine at -0.5 dBFS (61 cycles in 128 samples) and prints the ENOB. `delta` = 0 is the converter as built.

## Result

Schematic, typical corner, runs of 2026-12-20 (`signoff sim` of the skew bench, one run per delta; `make skew` runs -10 to +30 ps):

| delta (ps) | ENOB at 1906.25 MHz (bits) |
|---|---|
| -10 | 3.867 |
| 0 | 3.917 |
| +10 | 3.917 |
| +20 | 3.928 |
| +30 | 3.928 |
| +40 | 1.274 |
| +60 | no figure: the codes moved by a cycle and the record holds 127 conversions |
| +80 | no figure: a data pin was changing at a capture edge |

The ENOB is flat from -10 to +30 ps and falls by more than two bits between +30 and +40 ps, where the next track value reaches the preamp outputs before the masters latch. The converter as built latches about 30 ps before that edge, so at typical it has 30 ps of margin against a late latch, and an early latch costs 0.05 bit at -10 ps. At +60 and +80 ps the output flip-flops, which the bench delays together with the comparators, move the pin changes onto the host's capture edge, so those runs measure the pin timing rather than the comparators. The slow and fast corners were not run.

The ideal 4-bit quantizer reads 3.996 bits on the same samples. Each run takes about 560 s of CPU for 34.2 ns.
