# Ramp at the slow corner

## What was seen

In the first whole run of the configuration (signoff run of 2026-12-20, schematic), the ramp at the slow corner (ss, 3.0 V) and -20 C read a largest code error of 2 LSB, against the specification's 1 LSB. Every code was present and the codes never stepped down. The errors sat on both sides of the center and grew toward full scale, so the converter read as if its thresholds were pulled in: the 0 to 1 transition came near -291 mV instead of -350 mV and the 14 to 15 transition near +305 mV instead of +350 mV.

## What was measured

In ngspice runs of the schematic made by hand from that run's deck, the T/H output at the end of each hold phase was compared with the sampled input over the first 5 ns of that ramp. It read 0.70 to 0.74 times the input between -480 and -320 mV, close to its DC gain of 0.761 at that corner, so the T/H was not the cause. The ladder taps were: the step between taps was 31.7 mV instead of 37.5 mV, because the ladder sinks carried 1.57 mA instead of 20 x IREF. The bias line `nb` sat 25 mV below the IREF pin.

## Cause and fix

The sag of `nb` came from the simulator's shunt conductance on every node, and is described in its own note on the bias line. With that fixed, the DC dnl bench at the slow corner reads an LSB of 48.2 mV (3.5 % narrow) instead of 45.8 mV, and in the CI run of 2026-12-20 the ramp reads at most 1 LSB of code error at every corner (schematic).
