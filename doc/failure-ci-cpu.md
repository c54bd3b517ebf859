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

## The model and the agreement bench

The model bench, its planted fault and the agreement bench added about 48 CPU-minutes, and the first CI run with all three took 175 CPU-minutes (clean clone of 9837acf, 2026-12-21). What was cut, with every figure of the locked rows as it was except the logic bench's slack at fast (186.0 ps before, 185.8 ps now, since that bench now starts from its sweep):

- The 1.9 GHz transistor sine ran in a bench of its own (sine1g9) and runs again in the agreement bench, so the project's row at 1.9 GHz now reads the agreement bench's run and sine1g9 is gone (9 CPU-minutes).
- tempstart.py starts ff corners at 35 C, the one start temperature that has reached the converter's operating point there, instead of after six failed starts (about 8 CPU-minutes over the ramp, droop and logic at fast).
- A settling step runs without source stepping and with a 2 ps transient op, and the ramps (`--quick`) settle by Newton's method alone, since they leave their first nanosecond out. The failing settles of the hot ramps fell from 103 to 192 CPU-s each to 35 to 45 s.
- The model bench's noise deck starts from the levels deck's start and its supply deck from the step deck's (`--start`), and the supply deck holds one level, the one where the coupling is largest. The levels deck sweeps in 4 mV steps. Together these took the model bench from about 1100 CPU-s over the corners to 750.
- The agreement bench runs its two transistor sines side by side, which halves its wall time but not its CPU.

CI then took 151 CPU-minutes in 30 minutes of wall time (clean clone of 61c5a42, 2026-12-21), one over the budget, and 148.5 CPU-minutes in 29 minutes once the model's levels deck swept in 4 mV steps (clean clone of 6f4adf9, the same circuits otherwise).

Also tried in this round and not kept: the droop bench's three inputs in one transient of 2.5 ns instead of three of 1.5 ns read 0.013784 LSB against 0.013357 at tt and 85 C and took as much CPU (the input steps cost more time points than they saved), and a 4 ps step limit in the sine deck saved 9 % of its run but changed one of its 128 codes (ENOB 3.819 against 3.805 bits).

## Still open

The budget has no margin left. Most of what remains is required by the specification: six ramps, twenty seeds of psrr and of dnl, the sine at 531 MHz, the 5 GS/s ramp, the model at three corners and again under its fault, and the agreement bench's own two transistor runs, one of which repeats the sine bench's circuit and stimulus because benches share no results (8.5 CPU-minutes). The temperature starts at fast and at 85 C are still the largest cost that a design change could remove: at the fast corner the operating point fails at most start temperatures, at 27 C with "timestep too small" on the vcasq follower xqcq of efold_bias, and at 85 C every operating point of efold_front falls into gmin stepping (about a minute each).
