# End taps of the efold_fold ladders

## What was seen

With `parasitics = "rc"` on efold_fold, in scratch copies of both configurations, the fold_dc bench at tt put folder B's outer crossings at +-410.8 mV (error 10.81 mV, against 1.08 mV with capacitance only, commit 9754bd4). The dnl bench at tt without mismatch read DNL 0.097 and INL 0.097 LSB against 0.020 and 0.029, and over the 20 seeds of the dnl row INL read 0.3623 LSB. The RC netlist has 1.70 ohm between p0 (and n0) and the first segment, in the path of the whole 4 mA ladder current. The follower's emitter plate sits on Metal3 over the end strap and the tap runs leave on Metal3, so the end pairs looked as if they might see the follower's side of its via stack.

## Cause

The drawing does not put the end taps on the follower's via stack. Each end tap leaves its strap through its own Via1 to Via3 stack at the inner end of the strap, 12.6 um from the follower's via array, and its Metal3 run never touches the follower's plate. No ladder current passes the tap's stack or run. The 1.70 ohm comes from the extraction. Magic gives an npn13G2 no place for its pins, so every transistor pin of a net lands on one node of the net's resistor network. On p0 that node is the label on the follower's first emitter finger (at -85.3, -16.8 um in the cell), and the other end of the 1.70 ohm is the lower edge of segment 1 (at -75.7, -10.0 um). The pair bases therefore sit at the follower's emitter in the netlist. The same lumping ties each inner tap to one contact row of its strap, not the same one for every tap, so P steps carry 0, 0.257 or 0.514 ohm where the drawing gives each step two contact rows. With the pair bases of p0 and n0 moved to the segment's side of the 1.70 ohm in a copy of the RC netlist, fold_dc read 3.16 mV, and what is left is folder A's crossing at +300 mV, moved by the inner taps.

The drawing did have a smaller fault of its own at the ends. The follower fed its end strap through the middle 14.8 um of the 40 um strap, and the cascode drew its current from the middle of the other end strap. The strap then carried the ladder current sideways to the ends of the segment's contact row, and the end tap, at the inner end of the strap, read about 0.5 mV off the strap's mean, about -0.13 ohm of ladder current at each end. That is about 0.012 LSB, from a line model of the strap and plate.

## Fix

The follower's Metal3 plate and the cascode's Metal2 plate now span the ladder's width, and each meets its end strap through via arrays along the whole strap, up to 0.23 um from the end tap's via stack (commit 2012b29). The end strap carries the current straight across to the contact row, as the inner straps do. The layout script prints each step's resistance from the drawn boxes (straps, contact rows and the end tap's offset) and each feed's (via stacks and plates), and benches/strap_inl.py takes them all. The end taps now read -0.047 and -0.051 ohm against the strap's mean, and strap_inl gives 0.0045 LSB of DNL and INL.

DRC and LVS of the core are clean on the new drawing, and fold_dc at tt reads 1.08 mV with capacitance only, as before. The RC extraction still misplaces the taps, because the lumping of the transistor pins does not depend on the drawing: fold_dc reads 10.51 mV and the dnl bench DNL 0.0942 and INL 0.0942 LSB at tt without mismatch, against 0.0199 and 0.0294 with capacitance only, and with the end pairs moved to the segment's side in a copy of the netlist 0.0255 and 0.0423. Over the 20 seeds of the dnl row, the RC netlist reads worst INL 0.3595 LSB (two seeds above 0.3) and DNL 0.2868, the copies with the end pairs moved 0.2837 and 0.2271, and the capacitance-only extraction 0.2874 and 0.2418, all at tt on commit 2012b29. The rows keep the capacitance-only extraction, and the tool item stays on the pending list. The layout note on the core gives the resistance of every part.
