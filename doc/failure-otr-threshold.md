# OTR threshold over the corners

## What was seen

OTR is hi + lo, and both take T3, so OTR sets where T3's outer crossings sit. The ramp bench compares OTR with |Vid| >= 400 mV at each sampling edge. Its ramp samples fall 12.15 mV apart, at -407.0, -394.9, +395.0 and +407.1 mV near the two thresholds, so a threshold within about 6 mV of 400 mV gives no wrong flag. The otr row holds the count of wrong flags at zero at every corner and temperature.

| Run | T3 outer crossings | LSB of the whole converter | otr_errors |
|---|---|---|---|
| dnl bench, tt, 27 C, no mismatch (extracted core) | -407.9, +407.9 mV | 50.40 mV | |
| dnl bench, slow, -20 C, no mismatch (schematic) | -387.2, +387.2 mV | 47.99 mV | |
| dnl bench, fast, 85 C, no mismatch (schematic) | -431.6, +431.6 mV | 53.05 mV | |
| ramp bench, tt, -20 C (schematic) | between -394.9 and -382.7 mV on the negative side | | 1 |
| ramp bench, tt, 85 C (schematic) | beyond -407.0 and +419.3 mV | | 3 |

The dnl rows are signoff sim runs of 2026-12-20 without mismatch. The ramp rows are one signoff sim of the ramp bench at tt on the schematic on the same day.

## Cause

The threshold is in the right place at typical. What moves it is the converter's full scale, which follows the corner and the temperature by -4 % to +6 %, while the window for no wrong flag is about 1.5 %. Two parts were found in the fold_dc bench (the folders alone behind an ideal T/H of gain 0.75) and the dnl bench:

| Part | slow | tt | fast |
|---|---|---|---|
| IREF x R of one ladder (ideal mirror), 8 segments | 296.1 mV | 298.5 mV | 300.6 mV |
| ladder voltage p0 - p8 as built | 288.8 mV | 299.2 mV | 307.4 mV |
| ladder sink Vds (sp), against the reference's 1.09, 1.05, 1.02 V | 0.74 V | 1.13 V | 1.55 V |
| T/H and the rest (LSB over ladder voltage, relative to tt) | -1.3 % | 0 | +2.5 % |

The ladder sinks run at a drain voltage that follows VCC through vcasq, while the reference device in efold_bias sits at its own gate voltage, so the channel-length modulation of the 1 um sinks puts -2.5 % and +2.0 % on the ladder current. The T/H gain is RL / (RE + re) per side, and re = Vt / Ic grows with temperature.

## Attempts

Each attempt is a scratch copy of the cells, simulated on the schematic at the two corners that sit furthest apart, slow at -20 C and fast at 85 C (signoff sim, 2026-12-20). The T3 crossings come from the dnl deck run without mismatch, and the wrong flags from the ramp bench itself. Attempts 1 and 2 are the first two trials in the note on the folder crossings at the corners, which hold the ladder cascode base one Vbe above the sink gate line with an ideal source.

| Attempt | T3 outer crossing, slow -20 C | Wrong flags, slow -20 C | Wrong flags, fast 85 C |
|---|---|---|---|
| design as it stood (dnl without mismatch on the schematic; ramp in the CI run of 70d0468, extracted) | +-387.1 mV | 3 | 4 |
| design now, ladder sinks in efold_lsink (ramp in the CI run of 513dae9, extracted) | not run | 2 | 5 |
| 1: ladder sinks at the reference's drain voltage (ideal level) | +-396.3 mV | not run | no operating point |
| 2: as 1, with segments of w=80u l=2.614u | +-400.2 mV | not run | no operating point |
| 3: as 2, with a tenth of each T/H load resistor in rsil | +-405.4 mV | 0 | 2 |

In attempt 3 the rsil part (tc1 +3100 ppm/K) raises the load resistance with temperature as fast as re raises the degenerated input resistance, so the T/H gain holds over temperature to first order. The crossings of attempts 1 and 2 at fast could not be read, because neither the dnl deck nor the ramp bench reached an operating point with the ideal level source at 85 C (the ramp run was stopped after six of the seven start temperatures had failed on both shunt ladders). At fast the folder alone reads 2.68 and 3.19 mV of crossing error in those two trials, before the T/H's own +2.5 %, so both would set OTR beyond 407 mV there as well.

## Status

Not met. Attempt 3 clears slow and cold but still gives two wrong flags at fast and hot, and it rests on an ideal level source for the cascode base, which no circuit in the present stack can make at 3.0 V and -20 C (see the note on the folder crossings at the corners). The flag needs a full scale that holds to about 1 % over every corner and temperature. The otr row stays on the pending list with its figures. The codes are right at every corner, since the clamp gives 0 or 15 on both sides of the threshold.
