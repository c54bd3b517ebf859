# Operating point of the bandwidth bench at the fast corner

The bandwidth bench first held the clocks with ideal sources tied straight to thp and thn. At the fast corner ngspice reported that the temperature limiting function received NaN, and gmin stepping, source stepping and the transient operating point all failed. The other benches, whose clocks go through 50 ohm, converged at the same corner.

The clock sources of the bandwidth bench now go through 50 ohm as well, and the operating point converges at tt, slow and fast, at -20 C and 85 C.
