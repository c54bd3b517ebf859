# The drawn core at the slow corner near 1.9 GHz

## What was seen

The project's row on the transistor converter at 1906.25 MHz ran at tt alone, from the agreement bench. Run at the other corners on commit 9754bd4 (`signoff sim signoff/errfreefold.toml agree --corner slow`, then `fast`, extracted core), the converter read 3.620 bits at tt, 3.560 at fast and 3.021 at slow (ss, 3.0 V, -20 C), while the core from its schematic read 3.755 at slow. At slow 53 of 135 conversions were off, 48 by one code and 5 by two, and the model read 3.923 on the same samples. The drawn folder and ring are slower than their schematic: the fine channels reach their DC curves 50 to 76 ps after the hold edge against 32 to 48 ps, with time constants up to 55 ps, and the masters latched at the falling CLKP edge, about 126 ps after the hold edge.

## Cause

The masters latched before the fine channels had settled. The skew bench moves the comparator clock against the T/H clock by delta, and on the extracted core of 9754bd4 it reads at 1906.25 MHz (`make skew` points, one run each, 2026-12-21):

| delta | slow | fast |
|---|---|---|
| 0 | 3.021 bits | 3.545 bits |
| +20 ps | 3.550 | 3.673 |
| +35 ps | 3.745 | 3.681 |
| +42 ps | 3.729 | |
| +45 ps | | 0.007 |
| +50 ps | 1.697 | |
| +55 ps | | no result (127 aligned conversions) |

The same slowness that costs settling at the end of hold also delays the next track value on its way to the preamps, so the latch can move well past the track edge before it sees the next sample. The window runs from about +30 to +45 ps at slow and from below +20 to between +35 and +45 ps at fast. A clock at 55 and 60 % duty, which lengthens the hold phase, had read 3.40 and 3.58 bits at 1968.75 MHz at slow in an earlier diagnostic, which points the same way.

## Fix

efold_clk now feeds its comparator tree through two CML stages of 0.5 mA with 600 ohm loads and about 25 fF of cap_cmim on each output, so the masters latch 31 ps after the T/H returns to track at tt, 36 ps at slow and 27 ps at fast (clock tree alone with its loads, scratch transient at each corner). The delay comes from rppd and cap_cmim and the stages' own devices, so it grows at slow as the front end's delay does. The T/H tree and the output flip-flops keep their timing, so the pins do not move against CLKP. The two stages draw 1 mA.

Attempts, each on the extracted core, `signoff sim signoff/errfreefold.toml sine1g9 --corner slow,fast,tt`:

| Attempt | slow | fast | tt |
|---|---|---|---|
| none (9754bd4, agree bench) | 3.021 | 3.560 | 3.620 |
| 1: latch 27 to 36 ps after the track edge (a43fd5c) | 3.757 | 3.686 | 3.866 |

In the CI run of 369feca, the same circuit, sine1g9 read 3.757 bits at slow and 3.653 at fast, and the agreement bench 3.866 at tt. Runs of one circuit scatter by a few hundredths of a bit with their start (3.686 and 3.653 at fast).

Fast stays below the 3.75 bits we aim for, and no timing change can bring it there. Its 531.25 MHz figure was already 3.621 bits on 9754bd4 (3.663 now), its 1.9 GHz figure stays between 3.65 and 3.69 for any latch from +20 to +35 ps behind the falling edge, and the model's static bench, which quantizes 4096 samples of the same sine at the DC comparator levels with no timing term at all, reads 3.734 bits at fast (CI run of 369feca). The levels follow full scale, which is about 6 % wide at fast (note on the folder crossings at the corners), so even a fully settled converter stays under 3.75 there. The full-scale trim of the interleaved work is the next attempt on it.
