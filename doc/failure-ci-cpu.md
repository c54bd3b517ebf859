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

## Starts and the cost of a simulated nanosecond

With two more whole-converter sines to come (about 12 CPU-minutes each), we split each ramp run into its start and its transient. These are `signoff sim signoff/errfreefold.toml ramp --corner C --at temp=T -j 1` on commit 9754bd4, with the CPU of each ngspice call from the run folder's cpu.txt. Other simulations shared the machine, and identical decks scattered by up to a quarter (the start sweep at fast and 85 C took 25.2 and 32.7 CPU-s in two runs), so only large differences in the tables below mean anything. The ramp at tt and 85 C was therefore run once more on both commits side by side.

| Corner | Start sweep (CPU-s) | Settles (CPU-s) | Run (CPU-s) | Total (CPU-s) |
|---|---|---|---|---|
| fast, 85 C | 25.2 | 22.2, failed | 231.2 | 278.6 |
| tt, 85 C | 17.3 | 21.1, failed | 193.5 | 231.9 |
| slow, 85 C | 18.6 | 4.8 | 174.1 | 197.5 |
| fast, -20 C | 31.7 | 5.9 | 258.7 | 296.3 |
| tt, -20 C | 15.3 | 5.0 | 204.4 | 224.7 |
| slow, -20 C | 11.2 | 4.2 | 225.0 | 240.4 |

The starts now take about 180 of these 1469 CPU-s. The two hot runs that start from the sweep itself spend 50 to 70 CPU-s more on their own operating point, inside their run figure. The rest is the transient, 7 to 11 CPU-s a simulated nanosecond.

We took decks out of those run folders and ran them by hand with `rusage all` to see where the start time goes:

- The sweep's cost is its first point. At fast and 35 C that operating point took 5302 of the sweep's 5388 iterations (dynamic gmin stepping fails, true gmin stepping succeeds), and the 16 temperature steps after it took 86. A coarser temperature step would save nothing.
- At tt and fast, 85 C, the settle at 1 nS fails because Newton's method never leaves ngspice's first phase, in which every nodeset is held. After its 100 iterations every node sits on its nodeset and the non-convergence table marks none, so a device keeps reporting limiting. Without the nodesets on the self-heating nodes that phase ends at once, but Newton's method then fails in the free phase and the transient op stops with "timestep too small".
- Each of those iterations costs about 0.23 CPU-s instead of the 3 ms of a transient iteration. For every nodeset or .ic node in every iteration, ngspice clears the node's row by looking it up against every node of the matrix (1696 nodesets against 7392 unknowns here).
- The run that follows starts from the sweep with the bias line free. Its own operating point, held by 1684 .ic lines, failed Newton's method in 100 iterations and then converged in 196 iterations of dynamic gmin stepping (297 iterations, 69 CPU-s at fast and 85 C). The bias line is not what fails: with nodesets on it at its solution the deck took as many iterations (299). In a scratch copy that held the same nodes with sources, the unknowns that Newton's method could not settle belonged to the held self-heating nodes of some transistors, the T/H pair xqhp and xqhn among them.

Three changes to tempstart.py were kept. None changes the operating point that a run starts from, so the figures should not move, and every run below shows that they did not.

- A run from the sweep goes straight to gmin stepping (`.option noopiter`). Dynamic gmin stepping starts from zero whatever Newton's method left, so its operating point is the same to the last bit (all 1695 node voltages at t = 0 compared, fast and 85 C). The deck at fast and 85 C then took 196 iterations and 44 CPU-s instead of 297 and 69.
- Settles leave out ngspice's transient op (optran with a step of 0). A settle that reaches the transient op has always counted as failed, so this only shortens failing settles, by 2 CPU-s (146 iterations) on the quick settle at tt and 85 C.
- The logic deck at ff starts at 45 C. It failed at 35 and 27 C before 45 C succeeded, and a failed start leaves nothing behind, so the start is the same and 15 CPU-s are saved.

| Bench and corner | CPU-s on main (9754bd4) | CPU-s on this branch | Figures |
|---|---|---|---|
| ramp, fast, 85 C | 278.6 | 236.1 | all 491 printed figures equal, ramp.txt equal byte for byte |
| ramp, tt, 85 C, one after the other | 231.9 | 260.7 | all 491 printed figures equal, ramp.txt equal byte for byte |
| ramp, tt, 85 C, side by side | 326.4 (run 278.2) | 300.6 (run 247.3) | the same |
| model, fast | 263.7 (ngspice only) | 247.1 | all 44 printed figures equal, step.txt, levels.txt, supply.txt and clock_edges.txt equal byte for byte |
| logic, fast | 25.4 in starts | 15.4 in starts | logic.txt equal byte for byte |
| droop, 85 C at tt, slow and fast | 68.1, 71.8, 126.0 | 73.4, 66.2, 139.8 | droop_lsb 0.013357, 0.011843, 0.0088507 on both (their settles succeed, so no change applies) |

In a CI run this saves about 2 CPU-minutes: the two hot ramps, the model bench at fast and the logic bench at fast, the last two twice because their planted faults run them again. That does not pay for the two new sines.

Tried in this round and not kept:

- The Vce probes (343 saved nodes and 482 measures) cost nothing we could measure. A 2 ns piece of the ramp at slow and 85 C took 3313 iterations with and without them, and in three pairs run side by side the run with the probes was the faster one each time (10.6 to 13.1 s of transient time against 11.8 to 14.2).
- A first step from `tran 4p` instead of `tran 1p` saved 2 of 884 time points on the same piece.
- Leaving the self-heating nodes out of the .ic lines more than halves the operating point from the sweep (21 CPU-s), but it moves the start by up to 0.6 K on those nodes and 0.16 mV on the bias line, so we did not run it on a whole bench.

The cost per nanosecond is the transient itself. On that 2 ns piece it took 884 time points (162 rejected) and 3313 Newton iterations, with 2.7 ms of device loading in each, 70 % of the run. The profile is the devices themselves (psp103 and its power functions, the npn13G2 inside ngspice, r3_cmc). An option that takes fewer time points loosens the error control, and both that were tried (reltol and a step limit, above) moved figures.

## The 1.9 GHz sines at slow and fast

The transistor converter at 1906.25 MHz now runs at slow and fast as well (bench sine1g9, 15.8 CPU-minutes for the two), and the model bench gained its swing deck. The planted fault that moves the model aims at the static bench, which runs only the levels deck (2.3 CPU-minutes for its three corners, against the model bench's 13.3), so the faults took 127 s of wall time against 507 s before. CI then took 142.5 CPU-minutes (user and system time of `.ci/run`) in 24 minutes of wall time on eight cores (clean clone of 369feca, 2026-12-21, Debian's python3 first on the PATH). By bench, summed from each simulation's own count: ramp 38.0, psrr 18.3, sine1g9 15.8, agree 14.8, model 13.3, sine 6.7, ramp5g 6.3, dnl 6.0, droop 5.6, power 3.9, logic 2.3, model_static 2.3 and bw 0.5 CPU-minutes, 133.8 in all, with make test, the builds and the faults making up the rest.

## DNL and INL at every corner

The dnl bench now runs its 20 seeds at slow and fast as well, 40 runs more. Before any change the fast seeds cost about 100 to 150 CPU-s each, most of it in a temperature start and two settles whose operating points went through gmin stepping, and two seeds did not start at all. Three changes took that down:

- The `vcasq` follower of efold_bias went from Nx=1 to Nx=10, because its self-heating network (11 kK/W at Nx=1) stalled the converter's operating point at ff (note on DNL and INL at the fast corner). Every dnl seed then converges as it stands at every corner, in 8 to 33 CPU-s.
- tempstart.py runs a DC deck as it stands first at every corner, then from the swept point without settles, and settles only if those fail.
- The dnl deck sweeps in 4 mV steps of Vid rather than 2 mV (levels within 0.001 LSB of the finer sweep).

The same follower change shortened the starts of the other benches at fast. In the CI run in a clean clone of commit 1180ad5 the ramp took 32.5 CPU-minutes against 38.0, the model bench 10.8 against 13.3, ramp5g 3.7 against 6.3 and power 1.2 against 3.9, and the whole run 126.4 CPU-minutes in 21 minutes of wall time, with dnl at 13.9 CPU-minutes over its 60 runs.

## Still open

The budget has about 24 CPU-minutes of margin in that run, about the spread between runs. Most of what remains is required by the specification: six ramps, twenty seeds of psrr and of dnl, the sine at 531 MHz, the 5 GS/s ramp, the model at three corners and the static model under its fault, the 1.9 GHz sines at slow and fast, and the agreement bench's own two transistor runs, one of which repeats the sine bench's circuit and stimulus because benches share no results (8.5 CPU-minutes). The vcasq follower xqcq of efold_bias, which stopped the operating point at most start temperatures at fast with "timestep too small", is now Nx=10 (above). The rest of the ramp's CPU is mostly device loading, so a cheaper converter run needs fewer or cheaper devices, or a looser error control shown to keep every figure.
