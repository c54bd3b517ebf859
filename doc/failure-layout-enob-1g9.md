# ENOB at 1.9 GHz on the extracted core

After the preamp was drawn with sixteen units and its Miller caps, the sine1g9 bench of the converter was run at tt on the extracted core, and it read 3.143 bits against the 3.5 bits of the sine_1g9 row. The schematic reads 3.925 bits. The codes near the tops of the sine stop one code short (14 and 1 where the schematic gives 15 and 0), as if the signal lost some of its swing before the latches.

To find the cell, we ran the bench with one part of the core extracted at a time, from scratch copies of signoff/errfreefold.toml under build/ that drop the layout key of the other cells:

| Extracted | ENOB |
|---|---|
| nothing (schematic) | 3.925 bits |
| efold_preamp | 3.847 bits |
| efold_fold and efold_interp | 3.368 bits |
| efold_fold and efold_interp, the folder as drawn before its tails were split into units | 3.403 bits |
| all three | 3.143 bits |

The preamp costs 0.08 bits, and the row would hold with it alone. Most of the loss comes with the folder and the ring, and it was there before the tails were split, so it is no matter of the new drawing. The run with all three cells and the one with the previous folder both started from an unsettled operating point (start_settled 0), which may cost a little more.

Fix: none yet. The folder outputs (eap, ean, ebp, ebn) carry 78 to 96 fF of wiring and the ladder taps 27 to 59 fF, and the next step is to find which of these nets sets the loss, by taking their wiring out of the extracted netlist one group at a time, as was done for the preamp bandwidth. The sine_1g9 row is on the pending list until then.

## The ladders redrawn at 4 mA

With the ladders at 4 mA through 9.375 ohm steps, efold_fold was redrawn with each ladder as one compact stack of 40 um segments beside the middle row, so that a strap is 1 um long instead of 13 um (see the layout of the core, section efold_fold). At 40 um width the old plate straps alone would have put about 25 fF on every tap. The stacked ladder and a vss plane with windows over the tap and output wiring give these totals in the capacitance-only extraction (`signoff extract` at commit a8af505):

| Nets | Previous drawing (20 um, 2 mA) | This drawing (40 um, 4 mA) |
|---|---|---|
| taps of one row, p1 to p3, p5 to p7 and their N twins | 26.6 to 33.6 fF | 23.4 to 25.2 fF |
| p4 and n4, three rows | 57.8 and 59.1 fF | 46.5 and 46.8 fF |
| p0 and n0, follower end | 30.3 and 30.5 fF | 35.2 and 35.5 fF |
| p8 and n8, cascode end | 27.9 and 27.7 fF | 30.0 and 29.8 fF |
| eap, ean | 94.3 and 96.1 fF | 89.3 and 91.1 fF |
| ebp, ebn | 77.9 and 78.4 fF | 71.4 and 71.9 fF |

A tap keeps about 9 fF of base bus and stubs in its row and 5 fF of strap, and the rest is its run to the row, which the stacked ladder makes longer.

The fold_step bench at tt (`signoff sim`, 2026-12-20) reads these time constants:

| Netlist | tau_fold | tau_ring | tau_preamp |
|---|---|---|---|
| schematic | 46.35 ps | 62.83 ps | 24.32 ps |
| core extracted, ladders stacked, full vss plane (commit 8da8104) | 68.25 ps | 88.53 ps | 39.75 ps |
| core extracted, ladders stacked, plane with windows (commit a8af505) | 67.15 ps | 87.49 ps | 39.47 ps |

The sine1g9 bench at tt on the extracted core of commit a8af505 reads 3.665 bits (start_settled 0), against 3.143 bits with the previous drawing and 3.925 bits on the schematic, so the sine_1g9 row (at least 3.5 bits) is met at tt. The drawn folder is still 21 ps slower than its schematic, where the hand-edited netlist of the same circuit read 61 to 63 ps. The tap capacitance is now a little below that of the hand-edited netlist, so the remaining gap lies elsewhere. Candidates are the follower and cascode plates on p0 and p8, and the folder outputs and tails, which were not changed in the trial. The next step is to take the wiring off one group of nets at a time in a copy of this extraction, as was done for the taps.
