# Folder crossings at the slow and fast corners

## What was seen

The fold_crossings row of the drawn core asks every crossing of folders A and B to lie within 2 mV of its ideal place, in converter input. The fold_dc bench drives the extracted efold_fold alone from a T/H stand-in of gain 0.75 and 200 ohm a side, with the ring's eight segments as its load. It read 0.62 mV at tt, 14.63 mV at slow and 10.00 mV at fast (signoff sim of fold_dc on the extraction, 2026-12-20). The schematic reads 1.17, 13.31 and 10.87 mV, so the drawing is not the cause.

## Cause

All nine crossings move by the same factor: the +-400 mV crossings of B sit at +-386.7 mV at slow and +-410.9 mV at fast, and every other crossing in proportion (-3.3 % and +2.7 %). The folders' full scale is the ladder current times the ladder step, and the bench holds the T/H gain at an ideal 0.75, so the row sees any drift of that product with the corner.

Part of it comes from the rppd model. A ladder segment (w=20u l=1.165u at the time) is 15.1 ohm of sheet and 3.5 ohm of end resistance (rzspec/w, 1.75 ohm an end). The end resistance follows neither the sheet's process corner (about +-10 %) nor its temperature coefficient (tc1rc is -950 ppm/K against 170 ppm/K), while the IREF resistor is almost all sheet. A bench with the IREF resistor and one segment alone puts IREF x R of a ladder at 296.1, 298.5 and 300.6 mV at slow, tt and fast (-0.8 % and +0.7 %).

The larger part is the mirror of the ladder sinks. With the 4 mA ladders of the present schematic the ladder voltage p0 - p8 reads 288.8, 299.2 and 307.4 mV (fold_dc deck with an operating point, signoff sim on the schematic, 2026-12-20). The sinks' drains sit at 0.74, 1.13 and 1.55 V, because the cascode base vcasq follows VCC, while the reference device in efold_bias sits at its own gate voltage of 1.09, 1.05 and 1.02 V. The channel-length modulation of the 1 um sinks turns that difference into -2.5 % and +2.0 % of ladder current.

## Fix

None is made. A reference whose drain sits where the sinks' drains sit would remove the mirror part, but the sinks' drain voltage moves by 0.8 V over the supply range, and a cascoded reference under vcasq has no headroom at fast. A cascode base at a fixed level would hold the drains still but breaks the Vce limit at the ends of the supply range (see the design review, case V2). The converter's own thresholds move further, because the T/H gain falls with temperature as well (see the note on the OTR threshold). The row stays on the pending list with its figures.

## Trials

Both trials below are scratch copies of the schematic, run through the fold_dc bench with the cascode Vce and the sink Vds printed over the +-480 mV sweep (signoff sim at each corner, 2026-12-20). In both, the ladder cascodes' base came from an ideal level one Vbe (0.86 V) above the sink gate line, so that the sinks sit at about the reference's own drain voltage. That level stands in for a circuit that is not built, for example a diode-connected npn13G2 stacked over the reference device so that the IREF pin sits at Vgs + Vbe.

| Trial | tt | slow | fast | Cascode Vce over the sweep |
|---|---|---|---|---|
| present schematic | 1.09 mV | 13.53 mV | 10.88 mV | 0.48 to 0.96 V |
| 1: sinks at the reference's drain voltage | 0.87 mV | 5.10 mV | 2.68 mV | 0.28 V (slow) to 1.29 V (fast) |
| 2: as 1, with segments of w=80u l=2.614u (same resistance, end contacts a quarter as large a share) | 1.48 mV | 1.37 mV | 3.19 mV | 0.28 V (slow) to 1.29 V (fast) |
| 3: segments as 2, and an ideal amplifier driving the cascode base so that the sink drains sit exactly at the reference's drain voltage | 1.28 mV | 0.69 mV | 2.19 mV | not recorded |

Matching the drain voltage removes most of the drift, and a segment dominated by its sheet removes most of the rest at slow. Neither is kept. The cascode then runs at 0.28 V Vce at slow within the sweep and lower on the +-800 mV steps, which is the headroom that case V2 of the design review gave the tracking base for, and at fast it comes within about 0.2 V of the Vce limit. Segments of 80 um would double the ladder's area and the wiring on its taps, which the folder's settling cannot afford (see the note on the slow reference ladders). Fast still misses by 1.2 mV after trial 2.

Trial 3 takes the mirror error out completely, as a limit that no circuit here reaches. It was run on the ladder sinks of efold_lsink, through a scratch copy of the fold_dc deck (signoff sim at each corner, 2026-12-20). Fast still misses by 0.19 mV, and the rest is no longer a full-scale error. The crossings at +-200 mV sit 2.2 mV out and those at +-400 mV only 1.5 mV, so the largest error now comes from the residual current of each pair's neighbours, which grows with Vt at 85 C. That part is the folder's own and is already 1.1 to 1.3 mV at tt.

## Status

Three trials are recorded, and none is a circuit that fits the headroom at slow. The row stays on the pending list with the figures of the drawn core. Meeting it would take a ladder reference at the sinks' drain voltage that leaves the cascode its Vce at 3.0 V and -20 C, segments with a smaller share of end resistance, and folder pairs spread further apart or with more gain at 85 C.
