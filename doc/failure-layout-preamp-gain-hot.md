# Preamp gain at the fast corner

## What was seen

The preamp_gain row of the drawn core asks a gain between 3.5 and 5.5, around the 4.5 that efold_preamp was designed for. The extracted preamp read 4.09 at tt (27 C), 5.03 at slow (-20 C) and 3.24 at fast (85 C, bcs resistors). The schematic reads the same three figures, so the drawing is not the cause.

## Cause

The gain of a resistively loaded pair is RL x Itail / (2 Vt). The tail is a constant 0.5 mA mirrored from IREF, and the load an rppd resistor, so the gain falls with absolute temperature, and at fast the resistor corner lowers RL as well. At typical the gain is also about 9 % below the designed 4.5 (0.26 mA a side through 465 ohm, measured from the load drop), and the cause of that was not looked into.

## Fix

None is made yet, since the preamp's sizes are not changed in the layout work. The gain would hold over temperature with a tail that rises with temperature, or with more load resistance and the headroom to carry it. Whether 3.24 is enough depends on the comparator's offset budget, which decides the row's lower limit. The row stays on the pending list until then.
