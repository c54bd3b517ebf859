# Logic bench operating point

## What was seen

The first logic bench run failed before the transient started. ngspice reported that the temperature limiting function received NaN, then dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and every node of the bias and the encoder read NaN. A single efold_and with efold_bias converged on its own at typical, so the cells were not wrong, but efold_enc with its 150 or so npn13G2 was not.

## Cause

The solver starts with the bias line `nb` at 0 V, so every tail is off and every HBT carries no current. The npn13G2 self-heating network returns NaN in that state, and the solver could not climb out of it on the larger circuit.

## Fix

The bench seeds the bias line with `.nodeset v(nb)=1.06 v(iref)=1.06`, and true gmin stepping then converges at the typical and slow corners. The idle branches of every gate and latch also carry a 14 uA bleed sink, so that no HBT sits at zero current during the run.

## Still open

At the fast corner (3.6 V, 85 C) the operating point still fails, with ngspice pointing at the T3 follower in efold_enc. Seeding `nb` with its fast value (1.03 V), seeding all 132 encoder nets from the typical solution, a larger gmin, rshunt and the KLU solver were tried and none converged. An ideal 1.03 V on `nb` fails the same way, so the bias cell is not the cause. A transient start from zero (uic with a supply ramp) runs, but the bias filter on `nb` takes over 10 ns to settle, which is longer than the whole bench.
