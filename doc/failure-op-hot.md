# Operating point of the whole converter

## What was seen

With every block in place, the direct operating point of efold_top failed above about 55 C at the fast corner, and now and then at 27 C. ngspice reported that the temperature limiting function of npn13G2 received NaN, then gmin stepping, source stepping and the transient operating point all gave up. Whether it failed at 27 C depended on small changes in the bench, such as the amplitude of an input source that is zero at t = 0. Seeding `nb`, `.nodeset` on the bias nets, rshunt and the KLU solver did not make it dependable, and `uic` fails because the kit's devices have internal nodes that it leaves at zero.

## Cause

The self-heating network of each of the roughly 600 npn13G2 starts from zero current and zero temperature rise. On a circuit this large the Newton iteration from that state lands where some device's thermal node is undefined, and every stepping method restarts from the same state.

## Fix

A DC sweep of temperature that starts where the operating point converges always reaches the corner, because each step starts from the previous solution. The whole-converter benches therefore run through benches/tempstart.py. It finds the operating point at the first of a list of start temperatures that converges, sweeps the temperature to the corner in 3 degree steps, writes the node voltages of the last point as `.ic` lines and then runs the bench itself without `uic`. The `.ic` lines only hold the nodes while the transient computes its own operating point, and they are the corner's own solution, so the transient starts in its steady state. The power bench gave 213.9 mW at typical either way (direct start and temperature start), and at fast and 85 C the supply current read 73.5 mA at t = 0 and 73.9 mA at 1 ns.
