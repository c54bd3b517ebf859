# Folder crossings at the slow and fast corners

## What was seen

The fold_crossings row of the drawn core asks every crossing of folders A and B to lie within 2 mV of its ideal place, in converter input. The fold_dc bench drives the extracted efold_fold alone from a T/H stand-in of gain 0.75 and 200 ohm a side, with the ring's eight segments as its load. It read 0.62 mV at tt, 14.63 mV at slow and 10.00 mV at fast (signoff sim of fold_dc on the extraction, 2026-12-20). The schematic reads 1.17, 13.31 and 10.87 mV, so the drawing is not the cause.

## Cause

All nine crossings move by the same factor: the +-400 mV crossings of B sit at +-386.7 mV at slow and +-410.9 mV at fast, and every other crossing in proportion (-3.3 % and +2.7 %). The folders' full scale is the ladder current times the ladder step, and the bench holds the T/H gain at an ideal 0.75, so the row sees any drift of that product with the corner.

Part of it comes from the rppd model. A ladder segment (w=20u l=1.165u) is 15.1 ohm of sheet and 3.5 ohm of end resistance (rzspec/w, 1.75 ohm an end). The end resistance follows neither the sheet's process corner (about +-10 %) nor its temperature coefficient (tc1rc is -950 ppm/K against 170 ppm/K), while the IREF resistor is almost all sheet. By the model card's numbers this moves full scale by about -0.8 % at slow. The rest was not traced; base current drawn from the ladder taps and the mirror ratio of the ladder sinks at -20 C and 85 C are the next suspects.

## Fix

None is made, because the folder's circuit is being changed on another branch. A ladder segment with the aspect ratio of the IREF resistor, or an IREF resistor built from the same segment shape, would make the two track. Whether 2 mV at every corner is the right bound also depends on the T/H gain at that corner, which moves the converter's thresholds the other way or the same way. The row stays on the pending list with its figures.
