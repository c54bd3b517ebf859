# Ladder sinks lifted off vss in the first efold_fold

## What was seen

With `parasitics = "rc"` on efold_fold, the fold_dc bench at tt moved every folder crossing inward by about a fifth: the +-400 mV crossings of folder B sat at +-322 mV. A probe of the RC netlist showed each ladder step at 30.5 mV instead of 37.3 mV, so the ladder current had fallen from 2.0 to 1.6 mA, and the sources of the ladder sinks sat 46 mV above vss. The capacitance-only extraction cannot show this, since it has no wire resistance.

## Cause

Each 2 mA sink column reached vss through a 0.6 um Metal1 bar and one via stack of two vias a level from Metal1 to Metal5, about 18 ohm, and then along a 1 um Metal5 line to the port. The sink's source rose by the IR drop, and with its gate on nbq the current fell with it. The ladder current sets full scale, so that drop was a full-scale error.

## Fix

Each column now has a 2 um source bar on Metal1 and Metal2, and via arrays along its whole length up to a Metal5 vss plane 60 um tall over the middle of the cell. The row trunks join the same plane at every row gap. In the same RC netlist the sources now sit 1.3 to 1.7 mV above the port, the ladder carries 1.99 mA, and the crossings are back within 5 mV of their places. Note that the remaining drop, and the one in the level above between the sinks and the reference diode in efold_bias, still moves full scale by a fraction of a percent; the macro's vss grid must keep the two close.
