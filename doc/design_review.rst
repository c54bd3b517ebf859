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
     - Every comparator master, fine and coarse, is transparent during hold and latches after the T/H returns to track, before the next track value reaches the preamps. On the drawn core that is 27 to 36 ps after the falling clock edge, through two RC-loaded stages ahead of the comparator tree in efold_clk (case T3).
     - skew bench at slow and fast on the extracted core (doc/skew.md gives the runs); sine1g9 at slow and fast and sine_1g9 at tt; the model rows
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
     - The model bench steps the input by 20 mV 30 ps after the sampling edge at each corner and weighs how much of it is at the T3 preamp output when the masters latch (the late-input weight, less the T/H's own feed-through). The same step deck fits each fine channel's delay and time constant, so a latch that comes before a channel has settled costs ENOB in the model as in the transistors. The agreement bench prints the gap near 1.9 GHz as well as at 531 MHz.
     - model bench (late_weight_percent, channel delays and time constants at every corner); agree bench (enob_delta_bits, enob_delta_1g9_bits)
   * - S2
     - D and OTR change just after the falling edge of CLKP. If the clock-to-output delay reached about 125 ps at the slow corner, they would change at the rising edge where the host captures them, and 0111 to 1000 could read as 1111.
     - wrong codes at the host
     - The ramp bench reads the pins at the rising edge of CLKP and prints the least time from a pin change to that edge and from that edge to the next change, so the valid window is measured at every corner. The datasheet will state it.
     - ramp.pin_setup_ps and ramp.pin_hold_ps, held by the project's rows pin_setup and pin_hold to at least 50 ps at every corner
   * - S3
     - The ladders run at 18.75 Ohm a step. Nine Ohm of wire between two taps moves the outer thresholds by 24 mV at the input, 0.34 LSB of INL after the endpoint line, and a capacitance-only extraction would not show it.
     - breaks the INL row after layout
     - The layout script draws every ladder step alike (a 9.375 Ohm segment stack at 4 mA, with straps of 0.003 Ohm) and every ring junction with the same strap (0.168 Ohm), and prints each step and feed from the drawn boxes, contact rows and end taps included. benches/strap_inl.py turns them into transition levels, DNL and INL (0.0045 LSB for the drawn core), and the dnl bench adds their level moves to its own, so the DNL and INL rows carry them. Magic's RC extraction hangs every transistor pin of a net on one node and so misplaces the ladder taps; that is a tool item on the pending list (case T10).
     - tests/test_layout.py, tests/test_strap_inl.py and tests/test_dnl_post.py; dnl row; pending: rc_extraction

Second round
------------

After the first working converter the landing was read again as a design review would read it, and a fresh reading of the updated plan worked cases by arithmetic. The cases below came from that round. F1 to F8 are faults of the landing, V1 to V5 faults of the plan's fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - No schematic or bench carried any wire capacitance. The comparator clock runs about 350 um to sixteen latches and the T/H output about 150 um to the ladders, so bandwidth, latch margin and pin timing read optimistic.
     - every timing figure optimistic
     - A floorplan in doc/blocks.md gives every net between blocks a length and a load of 0.1 fF/um, placed as capacitors in efold_front, efold_back and efold_coarse.
     - every row after the change; bw, skew and the ramp's pin rows
   * - F2
     - The psrr row read 15.8 to 19.95 dB over 20 seeds against 34 dB, with no fix.
     - breaks the psrr row
     - See V1. Folder A also got a dummy of its balancing pair, and the bench measures each comparator at its own threshold. The attempts and their figures are in the note on supply rejection in doc/. The row is met on the extracted core (README results).
     - psrr row, 20 seeds
   * - F3
     - INL read 0.286 LSB over 20 seeds on the schematic against 0.3, before wire loads, extraction and wire resistance.
     - breaks the INL row after layout
     - Preamp pairs of eight units a side, folder tails of four unit sinks and wider ladder segments took the schematic to 0.260 LSB. The folder pairs carry most of what is left, and eight units a side there costs 14 ps of folder settling. The extracted core read 0.276 LSB at the worst seed, and 0.287 LSB once the ladder sinks moved to efold_lsink (CI run in a clean clone of d7c3079), met with little margin. The worst seed moves by a few hundredths with each change of the device count (note on INL margin in doc/).
     - dnl row, 20 seeds, extracted core
   * - F4
     - The T/H output offset reached about 37 mV over 20 seeds (near 1 LSB at the input), because its pairs and resistors were single instances.
     - about 1 LSB of offset at the pins
     - Unit instances in the T/H pairs. The dnl bench prints the input-referred offset of the converter (offset_mv) and of the T/H alone (th_offset_mv), over the 20 seeds on the extracted core. The T/H stays within 14.4 mV (0.29 LSB). The converter's middle transition reaches 27.7 mV (0.55 LSB) at its worst seed (CI run in a clean clone of d7c3079), so most of it arises after the T/H, in the folders, preamps and latches that set the middle transition, and which part was not traced (README results, note on T/H offset in doc/).
     - dnl bench, 20 seeds
   * - F5
     - The latch margin was known only at typical (30 ps late margin), and the wire loads slow the comparator clock.
     - ENOB at 1.9 GHz at slow or fast
     - Skew runs at slow and fast with the wire loads. The late margin is at least 40 ps at typical and slow and 30 ps at fast.
     - make skew at three corners, doc/skew.md
   * - F6
     - OTR asserted 10 to 25 mV inside +-400 mV because T3's outer crossings sat up to 0.5 LSB off. The codes hide it, but a LiDAR host reads OTR to flag saturated returns.
     - wrong OTR at the host
     - T3's outer crossings sit at +-408 mV at typical on the extracted core, but they follow the converter's full scale, which moves by -4 to +6 % over corner and temperature, while the ramp leaves about 6 mV either side of 400 mV. The project row otr holds ramp.otr_errors at 0 at every corner. Three attempts are recorded in the note on the OTR threshold in doc/; the best, with the ladder sinks at the reference's drain voltage, sheet-dominated ladder segments and a T/H load that offsets re over temperature, leaves 0 wrong flags at slow and -20 C and 2 at fast and 85 C on the schematic, so the row stays on the pending list with its figures.
     - ramp.otr_errors, project row otr (pending)
   * - F7
     - ramp.vce_max_v read 1.473 V at fast, -20 C, 27 mV under the limit, before wire loads and supply-rejection changes.
     - risk to the Vce requirement
     - Every change was checked against the 1.5 V limit. At the crossed corner ss, wcs, 3.6 V, -20 C the T/H pull-down cascodes read 1.5007 V, mended by moving vcas to VCC - 0.5 V (note on the T/H pull-down cascode at a crossed corner in doc/). The highest Vce now reads 1.4621 V at fast and -20 C (CI run in a clean clone of 513dae9) and 1.4624 V at that crossing, so the 50 mV margin is not reached at -20 C (own:vce_margin on the pending list).
     - ramp.vce_max_v at every corner
   * - F8
     - CI took 34 minutes, with one 68 ns run holding both sine tones last to finish.
     - over the CI aim
     - Each tone is its own bench (sine and sine1g9), and the 1.9 GHz tone has a project row so that CI runs it. The extracted core made every converter bench slower, so the sinks are drawn with few wide fingers and the ramp, droop and psrr benches were made cheaper (README, CI cost).
     - CI wall and CPU time
   * - V1
     - nb drives about 6,900 um of nMOS gate, 6,500 um of it with drains that follow VCC. Above about 1 MHz Cgd against Cgs puts 3 to 10 % of the ripple on nb, and the ladder currents that set full scale move with it (19 to 30 dB).
     - breaks the psrr row
     - The ladder sinks, the T/H pair tails and the coarse offset ladders get their own gate line filtered from nb, with drains held still at AC by npn13G2 cascodes.
     - psrr row, 20 seeds
   * - V2
     - A ladder sink cascode with its base at a fixed 1.8 V runs from 0.3 V Vce (3.0 V, -800 mV) to 1.5 V (3.6 V, +800 mV).
     - breaks the Vce requirement
     - The cascode base tracks VCC at DC through an RC low-pass to VSS that holds it at AC.
     - ramp.vce_max_v, psrr row
   * - V3
     - A unit out of its common centroid leaves the netlist unchanged, so LVS passes and a capacitance-only extraction moves no DC level. The planned layout fault could never fail.
     - a misplaced unit ships unseen
     - The layout fault is a ring tap strap drawn to the wrong node, which LVS catches. A test of the layout script checks that each matched pair's two centroids coincide.
     - lvs with the fault ring_tap_swapped; tests/test_layout.py
   * - V4
     - Droop is proportional to the held value, so ten times the droop is a 1.6 % gain error that the sine fit absorbs, and no model row moves.
     - the model fault would not be caught
     - The fault that moves the model wires folder A's +300 mV pair to the taps of folder B's +400 mV pair, which moves the +300 mV and +350 mV levels by about two and one LSB and loses the +250 mV level.
     - model.enob_aggressor_bits with the fault outer_pair_on_wrong_taps
   * - V5
     - bw, dnl, psrr, droop and skew joined the blocks themselves, so their rows ran without the wire loads of efold_top.
     - bandwidth read high
     - Those benches instantiate efold_front, and the skew and logic benches efold_back.
     - bw, dnl, psrr, droop, skew, logic

Third round
-----------

With the whole specification built, the landing was read again with CI run on a clean clone, the agreement bench run at slow and fast as well as tt, the folder extracted with its wire resistance in a scratch copy, and held-out cases run against the extracted core. A fresh reading of the cells and benches looked for faults between blocks. T4, T7 and T9 belong to the hold phase and T6 to the interleaved mode, which come later. They are named here with the work that will cover them, and stand on the pending list (own:hold_phase, own:interleaved) until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - With Debian's own python3 first on the PATH, ``pip install -r requirements.txt`` stops with "externally-managed-environment", so neither set-up command of the README gets past its first step.
     - a new user cannot build
     - The Makefile makes a virtual environment under build/ and installs requirements.txt there. Every target and .ci/run put it first on the PATH, and ``make converter`` plots under build/.
     - .ci/run in a clean clone of 369feca with only /usr/bin, /bin and /usr/local/bin on the PATH and an empty HOME, which made the venv from Debian's python3 3.13 and passed
   * - T2
     - A clean-clone CI took 32.3 minutes and about 169 CPU-minutes, against 30 minutes and 150 CPU-minutes. The model-moving fault ran the whole model bench again at three corners.
     - CI over its budget, and no room for new benches
     - The model-moving fault is caught by a short model bench on the DC levels alone, and the temperature starts were made cheaper (note on the CI budget).
     - CI wall and CPU time: 24 minutes and 142.5 CPU-minutes in a clean clone of 369feca, the faults 127 s (note on the CI budget)
   * - T3
     - At 1906.25 MHz the transistor converter read 3.620 bits at tt, 3.560 at fast and 3.021 at slow on the extracted core, while the model read 3.923 at slow and CI ran the row at tt alone. The masters latched before the drawn folder and ring had settled.
     - the main high-frequency function fails at slow while CI passes
     - The comparator masters latch 27 to 36 ps after the T/H returns to track, through two RC-loaded stages in efold_clk. The row on the transistor converter at 1906.25 MHz runs at every corner, and the model takes the fine channels' large-signal settling.
     - sine1g9 bench at slow and fast with the sine_1g9 row at tt (3.757, 3.653 and 3.866 bits in the CI run of 369feca); agree.enob_delta_1g9_bits at tt (0.059 bit); agree at slow and fast (make agree-corners, 0.011 and 0.052 bit, doc/model.md); note on the drawn core at the slow corner; the late-latch margin is on the pending list
   * - T4
     - In hold the off follower's base sits about 0.5 V below its buffer output, which rises by 0.46 V when the input pair swaps, so a -400 to +800 mV edge in hold leaves tens of mV of turn-off margin.
     - risk of a held value that moves on over-range returns
     - Planned with the hold phase: at least 200 mV of turn-off margin at 85 C.
     - a hold-disturbance bench at every corner, with the hold-phase work (pending)
   * - T5
     - INL reads 0.2874 LSB against 0.3 over 20 seeds on the extracted core, and each change of device count has moved the worst seed by 0.02 to 0.03 LSB.
     - no margin on a binding row
     - Bleeds on 0.8 mA folder tails double the folder gain (case U2), so the preamps' and latches' offsets count a quarter as much. The folder pairs keep four units a side, because eight slowed the drawn folder by a third. The aim stays 0.22 LSB.
     - dnl row, 20 seeds at tt, slow and fast; a 50-seed make target with the hold-phase work (pending)
   * - T6
     - The converter's offset reaches 27.7 mV over 20 seeds, so two interleaved channels would lose about half a bit to the spur at fs/2, and there is no trim.
     - the interleaved mode cannot be calibrated
     - Planned with the interleaved mode: offset and full-scale trims per channel and a trim search.
     - the interleaved mode's rows (pending)
   * - T7
     - The model's feed-through comes from one 20 mV step, while a 1.9 GHz sine moves by up to 0.57 V in one hold phase.
     - model may overstate ENOB
     - Planned with the hold phase: feed-through as a curve, then the cancellation of the GaAs design.
     - the model bench's feed-through figures, with the hold-phase work (pending)
   * - T8
     - fold_crossings (13.5 mV at slow against 2 mV) and OTR (1 to 5 wrong flags) both follow the converter's full scale over corner and temperature.
     - two project rows open on one cause
     - Planned: fold_crossings takes out_of_reach with its three recorded trials, and OTR is tried again with the full-scale trim of the interleaved mode.
     - fold_crossings and otr rows (both pending)
   * - T9
     - At slow the first sample after the input returned from +-800 mV to about +-325 mV read one code toward the over-range side.
     - wrong first sample after a saturated LiDAR return
     - Planned with the hold phase: the input buffer leaves saturation within one track phase.
     - an over-range recovery bench at every corner, with the hold-phase work (pending)
   * - T10
     - With parasitics = "rc" on efold_fold, fold_dc read 10.8 mV and INL over 20 seeds 0.3623 LSB, and the RC netlist put 1.70 ohm of the ladder current's path between the end taps and their pairs.
     - the DNL and INL rows may omit a real error
     - The drawn end taps leave their straps through their own via stacks, away from the ladder current, and the extractor hangs every npn13G2 pin of a net on one node (note on the ladder's end taps). The end plates now feed the whole strap. The layout script prints every step and feed from the drawn boxes, and the dnl bench adds the levels' moves to its own.
     - dnl row with the drawn ladders' resistance (benches/dnl_post.py --ladder); tests/test_strap_inl.py and tests/test_dnl_post.py; the tool item own:rc_extraction

After the third round
---------------------

Cases found in later runs of the landed converter.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - Clocked 1 us after VCC and IREF rose, every code was wrong, because nb, nbq and nbi were still charging.
     - wrong codes after power-up
     - Stated in the datasheet, without a measured start-up time.
     - datasheet
   * - U2
     - With 20 seeds at fast, INL read 0.338 and DNL 0.309 LSB, since offsets grow with temperature and folder gain falls.
     - breaks DNL and INL at fast
     - Bleeds on 0.8 mA tails double the folder gain.
     - dnl row at every corner
