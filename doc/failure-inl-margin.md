# INL margin under mismatch

## What was seen

The INL row allows 0.3 LSB over 20 fixed mismatch seeds with the core extracted. Before the matching work the schematic read 0.286 LSB at the worst seed, which left nothing for the drawing. On the drawn core with the stacked 4 mA ladders the worst seed (20) reads 0.307 LSB, and DNL 0.285 LSB (signoff sim of the dnl bench at tt, 20 seeds, extracted core, 2026-12-20). Without mismatch the same netlist reads 0.029 LSB, so the drawing adds no systematic error.

## Where it comes from

Runs with mismatch in one group of devices alone, every other instance carrying mm_ok=0 in a scratch copy of the cells (schematic, dnl bench at tt, 20 seeds):

| Mismatch in | Worst INL | Spread of the per-seed worst |
|---|---|---|
| every device | 0.260 LSB | 0.051 LSB |
| the folder pairs' npn13G2 units alone | 0.202 LSB | 0.044 LSB |
| every rppd of the ladders, loads and ring alone | 0.097 LSB | 19 seeds ran, the 20th failed its transient operating point |

The folder pairs carry most of it. The kit's npn13G2 mismatch is one draw on emitter area for each instance, whatever its Nx (about 2.6 mV of Vbe), so only more instances help. A pair side of four units has about 1.3 mV of Vbe offset, or 2.5 mV at the converter input behind the T/H gain of 0.75, which is 0.05 LSB.

## Attempts

| Attempt | Change | Worst INL over 20 seeds | Run |
|---|---|---|---|
| 1 | preamp pairs of eight units a side, folder tails of four unit sinks | 0.295 to 0.260 LSB | schematic, dnl bench at tt |
| 2 | ladders at 4 mA through segments twice as wide (kept, for the settling of the drawn taps) | 0.260 LSB | schematic, dnl bench at tt |
| 3 | folder pairs of eight units a side, on the 4 mA ladders | 0.239 LSB, but the folder time constant rose from 46 to 60 ps on the schematic | schematic, dnl and fold_step benches at tt, not kept |

The drawn core with four units a side read 0.307 LSB over the 20 seeds (CI run of commit 70d0468). Once each folder tail unit was drawn as one finger, the same seeds read 0.276 LSB and DNL 0.173 LSB (CI run of commit d396d79). With the ladder sinks moved out of the drawing into efold_lsink, one instance a side, the 20 seeds read 0.287 LSB INL and 0.242 LSB DNL (CI run in a clean clone of d7c3079). The extraction changes which draw falls on which device whenever the device count changes, so the worst of 20 seeds moves by a few hundredths of an LSB from one drawing to the next, with the spread of the per-seed worst at about 0.05 to 0.07 LSB. The row is met, but with little margin. Eight units a side would buy about 0.02 LSB on the schematic and cost 14 ps of folder settling before the drawing adds its own, while ENOB at 1.9 GHz on the extracted core is 3.63 to 3.67 bits against the 3.5 of its project row, so the pairs keep four units.

All runs are signoff sim runs of 2026-12-20.

The folder gain was later doubled by bleeds on 0.8 mA tails, which took the preamps' and latches' share down by four (note on DNL and INL at the fast corner).
