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
