# Operating point of the whole converter

## What was seen

With every block in place, the direct operating point of efold_top failed above about 55 C at the fast corner, and now and then at 27 C. ngspice reported that the temperature limiting function of npn13G2 received NaN, then gmin stepping, source stepping and the transient operating point all gave up. Whether it failed at 27 C depended on small changes in the bench, such as the amplitude of an input source that is zero at t = 0. Seeding `nb`, `.nodeset` on the bias nets, rshunt and the KLU solver did not make it dependable, and `uic` fails because the kit's devices have internal nodes that it leaves at zero.

## Cause

The self-heating network of each of the roughly 600 npn13G2 starts from zero current and zero temperature rise. On a circuit this large the Newton iteration from that state lands where some device's thermal node is undefined, and every stepping method restarts from the same state.

## Fix

A DC sweep of temperature that starts where the operating point converges reaches the corner, because each step starts from the previous solution. The benches of the whole converter therefore run through benches/tempstart.py. It finds the operating point at the first of a list of start temperatures that converges and sweeps the temperature to the corner in 3 degree steps, with a 10 nS shunt on every node that helps the sweep converge. That shunt starves the bias line (see the note on the bias line), so the sweep's last point is then settled in two operating points with the shunt lowered to 1 nS and then to the run's own 0.1 nS, each started from the last. Where that settling fails, which happens for the whole converter at some corners, a transient bench starts from the sweep itself: its `.ic` lines hold every node but the bias line at the sweep's values, its own operating point solves the bias line, and the held nodes settle in the first nanosecond after they are released, which every bench leaves out. The benches print start_settled (1 for a settled start, 0 for the other). At typical the power bench read 238.0 mW from a settled start and 235.5 mW from the sweep (schematic, signoff sim runs of 2026-12-20), so the second start leaves about 1 % in the power figure.

## DC and AC benches

The dnl and psrr benches, which hold the front end with static clocks, failed their operating point at every start temperature while their clock sources drove the clock nets directly. Each static clock now goes through 50 ohm, as the clock sources of the other benches do, and the operating point then converges. The dnl bench takes its start as `.nodeset` lines. The psrr bench needs an operating point at each of its 19 thresholds, and with the nodesets of 0 V two of twenty seeds still failed one of them. It now sweeps the input at DC from 0 V to both ends of the range and starts each threshold from that sweep at its own input (tempstart.py --per-point), and all twenty seeds run.

## Crossed corners

At the crossed corners (doc/crossed-corners.md) two more operating points failed. The th_step bench, a plain deck, failed its direct operating point at slow_cold_high and at the signoff fast corner, with the same NaN from the self-heating network. It now runs through the temperature start like the other benches of the T/H, and reads the same settling figures as the plain deck wherever both ran.

At fast_wcs_passives (ff devices, bcs HBT, wcs passives, 3.6 V) the bw and droop benches failed at every start temperature, because the sweep's first operating point already met the NaN with the 10 nS shunt. With a 1 uS shunt that first point converges, so when every start fails the temperature start now tries them all again on a second ladder, which begins at 1 uS and lowers the conductance in steps of 2 to 2.5 down to the run's own. At -20 C the bw bench then settles and reads 16.1 GHz. At 85 C the sweep converges from every start, but the settling fails between 200 nS and 100 nS, so the bw bench, which needs a settled point, still has no figure there. The droop bench at 85 C starts its transient from the sweep and runs (0.024 LSB). The gap stays on the pending list.
