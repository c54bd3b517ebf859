# Operating points of the model's block simulations

## Flip-flop loads in the supply deck

The supply deck first loaded the output flip-flop clock with five master-slave pairs of efold_latch, their data held by a bench source, as the clock deck does. At tt no start temperature of tempstart.py reached 27 C on either shunt ladder: every operating point ended in "Transient op failed, timestep too small" at xbias.xqcq. The same start converged with those latches removed, and with efold_back in their place. The deck now loads ofp and ofn with the 160 fF a side that efold_clk's design assumes for the ten latches and their wire. That clock only reaches the comparators through the shared receiver, and efold_back would cost about half as much CPU again as the rest of the transient.

## The clock deck at the fast corner

With `--nodeset`, the clock deck's settling operating point failed at the fast corner from the 27 C and 45 C starts (NaN on every node, iref included). The run was stopped during the third start, after 8 minutes. Without a flag the settling fails in the same way, but the transient then starts from the temperature sweep itself (start_settled = 0), and the two noise analyses find their own operating points from scratch. The deck runs that way at every corner.

## CPU of the noise deck at the corners

The noise deck needs one operating point at each fine channel's threshold, and those of efold_front are costly away from tt. At the fast corner every one of them, even from the nodesets of tempstart.py's sweep, prints "The temperature limiting function received NaN" and takes gmin stepping, about a minute each, and so do the start's two settling steps and parts of the sweep. The deck takes 404 CPU-s there against 28 s at tt. A version with `--nodeset` and its own DC sweep took 127 s of start and 388 s of run at fast, all six of its operating points in gmin stepping, and a direct run at tt took 56 s, because there every operating point starts from scratch.

Going straight to gmin stepping (`option noopiter`) halves the clock deck at fast (26 CPU-s of run against 54 s), where every operating point needs it anyway. In a noise point at slow it took 13.3 s against 2.9 s, so only the clock deck uses it.

The first noise deck switched KLU off with `.option sparse` among its circuit lines, which tempstart.py copies into the start and the sweep. Its start took 195 CPU-s at slow. With `option sparse` in each control block instead, the start and the sweep keep KLU and the start takes 58 s.

## Noise at one channel, from the levels deck's start

Over the three corners the noise, clock and supply decks took about 1100 CPU-s, and the planted fault that moves the model runs them again, which did not fit the CI budget. The noise deck is now the levels deck's circuit with one .noise analysis at T3's crossing at zero input, where the levels deck's own start holds the circuit (`tempstart.py --start`), so it needs no temperature sweep and no DC sweep of its own: 14 CPU-s at tt, 3 s at slow and 66 s at fast in the model bench runs of 2026-12-21, against 29, 70 and 405 s before. T3 reads about a tenth less than the interpolated channels at tt (495 against 552 uV), and the model note says so. The supply deck starts from the step deck's start in the same way.
