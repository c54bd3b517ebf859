# Comparator latch instant

Every comparator master, fine and coarse, is transparent while CLKP is high (the hold phase) and latches some time after the T/H returns to track. The held value must have settled at the preamp outputs by then, and the next track value must not have reached them yet. The front end has no dead time, so the window between the two is what the latch instant must hit. It matters most at high input frequencies, where consecutive samples differ by up to 0.75 V and the folder output traverses whole folds in one hold phase.

The drawn folder and ring settle more slowly than their schematic (the fine channels reach their DC curves 50 to 76 ps after the hold edge at slow, against 32 to 48 ps), and the same slowness delays the next track value on its way to the preamps. efold_clk therefore feeds its comparator tree through two CML stages of 0.5 mA with 600 ohm loads and about 25 fF of cap_cmim on each output. From the T/H tree's falling edge to the comparator tree's, a transient of efold_clk with the clock loads of the converter (one T/H, eight comparators and five flip-flops on their estimated wires, a scratch deck built from the model's clock deck and run at each corner on the circuit of commit a43fd5c, not kept) gives 31 ps at tt, 36 ps at slow and 27 ps at fast. The output flip-flops stay on the receiver, so the pins keep their place against CLKP.

## The skew bench

The skew bench (benches/skew.sp, `make skew`) splits the clock tree in two. One efold_clk clocks the T/H and the output flip-flops, and a second one, fed the same clock `delta` later, clocks the comparator latches alone. It converts a 1906.25 MHz sine at -0.5 dBFS (61 cycles in 128 samples) and prints the ENOB. `delta` = 0 is the converter as built. The bench instantiates efold_front and efold_back, so every figure includes the estimated wire loads of the floorplan. We take the late-latch margin as the largest delta at which the ENOB is still within 0.1 bit of its value at delta = 0.

## Results on the extracted core

Each point is one run of `signoff sim signoff/errfreefold.toml skew --corner C --at delta=D` on 2026-12-21, extracted core. Before the change (commit 9754bd4), when the masters latched at the falling CLKP edge:

| delta | slow | fast |
|---|---|---|
| 0 | 3.021 bits | 3.545 bits |
| +20 ps | 3.550 | 3.673 |
| +35 ps | 3.745 | 3.681 |
| +42 ps | 3.729 | |
| +45 ps | | 0.007 |
| +50 ps | 1.697 | |
| +55 ps | | no result (127 aligned conversions) |

With the two delay stages (commit a43fd5c); the points at delta = 0 are the sine1g9 bench's runs of the same circuit:

| delta | slow | fast |
|---|---|---|
| -10 ps | 3.641 bits | |
| 0 | 3.757 | 3.686 |
| +10 ps | 3.820 | 3.651 |
| +15 ps | | 0.720 |
| +20 ps | 0.826 | 0.000 |

The ideal 4-bit quantizer reads 3.996 bits on the same samples.

The window between a settled channel and the next track value is about 20 ps wide at slow and about 25 ps wide at fast on the drawn core. The late-latch margin is now between 10 and 20 ps at slow and between 10 and 15 ps at fast, short of the 20 ps that the design aims for, so it stands on the pending list. More of it needs a wider window, either a faster core or a hold phase that ends later than the falling CLKP edge while the sampling edge stays where it is, and the second belongs with the work on the hold phase. On the early side, a latch 10 ps early costs 0.12 bit at slow, so the delay stages sit just inside the window there.

The earlier runs on the schematic (before the core was drawn) gave a flat ENOB up to a latch 40 ps late at tt and slow and 30 ps late at fast, with the masters at the falling edge. Each skew run takes about 390 to 550 CPU-s at slow and 400 to 550 CPU-s at fast for 34.2 ns, and the start adds 15 to 30 s at slow and 90 to 165 s at fast.
