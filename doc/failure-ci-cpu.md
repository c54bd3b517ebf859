# CI over its CPU budget

## What was seen

CI must stay under 150 CPU-minutes, so that it also runs on a machine with two cores. After the core was drawn it took 201 CPU-minutes (`.ci/run` in a clean clone of 74cf372, eight cores). The ramp bench alone took 73 of them over its six runs, psrr 40 and dnl 22 over their twenty seeds.

## Cause

A transient of the whole converter spends about 80 % of its time loading the matrix, and almost all of that in the PSP model of sg13_hv_nmos. The cost goes with the number of MOS instances, not with their size. The converter held 617 of them:

| Where | Instances |
|---|---|
| ladder sinks in the extraction of efold_fold (one per drawn 5 um finger) | 160 |
| 14 uA bleeds of the CML latches and gates (w=1u) | 222 |
| every other tail and sink | 235 |

In a 2 ns piece of the ramp at slow and -20 C, run by hand on the extracted netlist of that CI run (ngspice CPU time, 2026-12-20), merging the 160 extracted ladder fingers into one instance a side cut the CPU by 18 %, and replacing the bleeds by resistors cut it by 7 %. Together they cut it by 26 %.

The dnl bench also ran a temperature start before every seed. At 27 C its deck converges on its own, through gmin stepping, to the same levels (within 1e-9 V on seed 1), so the start cost 24 CPU-s a seed for nothing.

## Fix

- The ladder sinks moved out of the drawn folder into efold_lsink, a block of their own beside the ladder foot. Their cascodes stay in efold_fold, whose ports sp and sn now carry the cascode emitters. One instance with m=40 a side keeps the mismatch of forty units, since the kit scales MOS mismatch with 1/sqrt(m l w).
- The bleeds of efold_latch, efold_and and efold_xor are rhigh resistors of 160 kOhm (9 to 21 uA over the corners). Their current needs no accuracy.
- tempstart.py first runs a DC deck as it stands when the run is at 27 C, and starts from a temperature sweep only if that fails.

CI then took 128 CPU-minutes in 24 minutes of wall time (clean clone of d7c3079, 2026-12-20, with other simulations running on the machine for part of it), and 115 CPU-minutes in 21 minutes once the machine was left to it (clean clone of 513dae9). Two more runs of the same circuits, with the same figures, took 143 and 149 CPU-minutes (clean clones of d154498 and bf8e360), with every bench slower by about a fifth to a quarter, so the budget holds with little margin on this machine. The ramp still takes 48 CPU-minutes, of which 15 are temperature starts. 14 of those are spent at fast and at tt and 85 C, where settling steps fail before the run starts from the swept point or a later start temperature.

## Tried and not kept

The transient tolerance reltol was raised from 1e-4 to 1e-3 in the ramp and sine decks. It halved the time points, but the ramp's Vce maximum fell by 10 mV at slow and -20 C, the ramp at fast and 85 C stopped with "timestep too small", and the ENOB at 531 MHz moved from 3.872 to 3.845 bits. At 3e-4 it still fell by 13 mV against the same circuit at 1e-4. Both were dropped, since the figures must not depend on the tolerance.

## Still open

The temperature starts at fast and at tt and 85 C are the largest cost left (14 to 19 CPU-minutes a CI run). At the fast corner the operating point fails at most start temperatures, at 27 C with "timestep too small" on the vcasq follower xqcq of efold_bias, and at 85 C the last settling step fails before the run falls back to the swept point. Making those operating points converge is the next saving.
