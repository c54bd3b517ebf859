# Preamp gain at the fast corner

## What was seen

The preamp_gain row of the drawn core asks a gain between 3.5 and 5.5, around the 4.5 that efold_preamp was designed for. The extracted preamp read 4.09 at tt (27 C), 5.03 at slow (-20 C) and 3.24 at fast (85 C, bcs resistors). The schematic read the same three figures, so the drawing was not the cause.

## Cause

The gain of a resistively loaded pair is RL x Itail / (2 Vt), so it falls with absolute temperature. That part is the design's and spans a factor of 1.42 from -20 C to 85 C. The rest came from the bench. It fed the preamp's tail from an ideal 100 uA, while every converter bench takes IREF from the host's 1.2 V over an rppd resistor, so in the converter the tail follows 1/R and the load drop RL x Itail stays put over the rppd corners. With the ideal current the load drop read 0.130 V at slow (wcs) and 0.112 V at fast (bcs), which put another factor of 1.16 between the two ends.

## Fix

The preamp_gain bench now biases efold_bias from the host's bandgap over rppd, as the converter benches do. With the preamp of eight units a side, the schematic reads 4.31 at tt, 4.99 at slow and 3.68 at fast (signoff sim preamp_gain on the schematic, 2026-12-20), and the load drop stays within 0.119 to 0.123 V. The preamp's sizes are unchanged.
