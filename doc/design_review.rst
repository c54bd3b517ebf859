Design review
=============

The architecture plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan. Each fault below was shown with a failing case, and the plan was fixed before the first cut. A second reading of the plan and the specification added cases S1 to S3, also without simulation. The last column names the bench or run that covers each case; where that bench is not built or not met yet, the case is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The comparators latched 30 ps after the T/H returned to track. The front-end poles have no dead time, so a third of the next step reached the preamps first. ENOB at 1.9 GHz fell to between 0.15 and 3.4 bits while 500 MHz still read 4.0.
     - breaks the model ENOB row in silicon while CI passes
     - Every comparator master, fine and coarse, is transparent during hold and latches at the falling clock edge, from the same efold_clk tree as the T/H switch.
     - skew bench (make skew) at three corners with the wire loads: the 1.9 GHz ENOB stays flat for a latch up to 40 ps late at typical and slow and up to 30 ps late at fast, and falls below 1.7 bits 10 ps later (schematic, doc/skew.md gives the runs); the 1.9 GHz figure of the sine bench; the model rows once built
   * - R2
     - npn13G2 mismatch is drawn once per instance whatever its size, so a single device pair has 3.7 mV of offset sigma and half of the ten-seed sets failed 0.3 LSB.
     - breaks DNL and INL about half the time
     - Every folder-pair and fine-preamp transistor is four separate Nx=1 instances per side.
     - dnl bench, 20 seeds
   * - R3
     - Folder A with four pairs never crosses zero, and six codes were missing over a ramp.
     - breaks the ramp rows
     - One output of folder A carries one pair's tail as a constant current, from a pair with both collectors on that output.
     - ramp and dnl benches, fine_dc bench
   * - R4
     - A fully steered input pair doubled the load drop, and the SEF follower reached 1.54 to 1.65 V Vce on over-range inputs.
     - breaks the 1.5 V requirement for saturating returns
     - A stage that feeds a follower drops at most 0.5 V fully steered. The ramp bench ends with steps to +-800 mV and measures Vce on every npn13G2.
     - ramp.vce_max_v
   * - R5
     - The rppd corner and its temperature coefficient moved full scale from 357 to 445 mV with a fixed reference current, so the ENOB sine clipped at one corner and the ramp missed the clamp at another.
     - breaks the model ENOB row, risks the ramp rows
     - Every bench drives IREF as the host's 1.2 V bandgap over a 12 kOhm rppd through an ideal mirror, so full scale follows resistor ratios. ENOB stimuli run at -0.5 dBFS and the ramp spans +-480 mV.
     - ramp rows at every corner, sine bench
   * - R6
     - About 5,000 unknowns with self-heating were expected to need 12 s of CPU per simulated nanosecond, four times the CI budget.
     - breaks the 30-minute CI aim
     - DNL and INL come from DC transition levels. Every run uses the KLU solver. The whole converter takes about 16 s of CPU per simulated nanosecond at typical (schematic, signoff sim of the power bench on 2026-12-20: 79 s for 5 ns). CI runs the benches eight at a time, and its run of 2026-12-20 took 34 minutes, over the 30-minute aim, with the 68 ns sine bench last to finish.
     - CI wall time, dnl bench
   * - R7
     - Power was under-counted by about 13 mA (clock followers, clamp gates, slave followers).
     - risk to the 280 mW limit
     - The budget was redone at 70.8 mA.
     - power bench
   * - R8
     - A preamp gain of 8 left 12 fF for a 10 ps time constant, less than the latch input alone.
     - risk to settling and ENOB
     - Preamp gain 4 to 5 with a time constant target of 12 ps.
     - fold_step bench, sine bench
   * - S1
     - With the comparators 30 ps late at the slow corner, the model sees the latch instant only through the settled fraction of a step, after which the input is held, so a later latch looks better settled. The 500 MHz rows pass and the 1.9 GHz transistor figure is only printed.
     - can ship below 3.5 bits with every row met
     - The model is not built yet. When it is, it must also step the input just after the sampling edge at each corner and weigh how much of that later input reaches the preamp outputs at the latch instant.
     - pending: model
   * - S2
     - D and OTR change just after the falling edge of CLKP. If the clock-to-output delay reached about 125 ps at the slow corner, they would change at the rising edge where the host captures them, and 0111 to 1000 could read as 1111.
     - wrong codes at the host
     - The ramp bench reads the pins at the rising edge of CLKP and prints the least time from a pin change to that edge and from that edge to the next change, so the valid window is measured at every corner. The datasheet will state it.
     - ramp.pin_setup_ps and ramp.pin_hold_ps, held by the project's rows pin_setup and pin_hold to at least 50 ps at every corner
   * - S3
     - The ladders run at 18.75 Ohm a step. Nine Ohm of wire between two taps moves the outer thresholds by 24 mV at the input, 0.34 LSB of INL after the endpoint line, and a capacitance-only extraction would not show it.
     - breaks the INL row after layout
     - No layout exists yet. The layout script must compute the wire and via resistance of every ladder and ring segment and add it to the netlist that the DNL and INL rows simulate.
     - pending: layout
