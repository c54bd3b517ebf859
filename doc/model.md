# The converter model

The Python model in model/ converts a coherent sine in numbers, as the transistor converter would at one corner, so that records too long for a transistor run (4096 conversions) can still be judged. Every parameter comes from a block simulation that the model's own command bench runs at that corner, through the corner's header and netlist, with efold_front and its wire loads and the drawn core from its extraction. Nothing is taken from another bench or from an earlier run.

## What it computes

Volts are input-referred throughout (Vid, full scale +-400 mV), because the comparator levels come from a DC sweep of the converter's own input. For each conversion n, model/adc.py takes these steps, one function each:

| Step | Function | From |
|---|---|---|
| hold edge at the clock edge plus the clock path's delay and the T/H switch's own delay, with the source's 200 fs and efold_clk's jitter | `sampling_instants` | step deck (clock path), swing deck (switch), clock deck (jitter, estimate) |
| track-mode response: two poles and a delay, unity at DC | `track_response`, `tracked` | step deck |
| droop over the hold phase, in proportion to the held value | `droop` | step deck |
| feed-through of the input's change during hold | `feedthrough` | step deck |
| the next track value that reaches the preamps before the masters latch (design review case S1) | `late_input` | step deck |
| the T/H output between hold edges: the held level until the track edge plus the switch's delay, then settling onto the tracked input | `hold_track_waveform` | step deck, swing deck |
| each fine channel: its ring tap's DC curve of the T/H output, delayed and through one pole, then the preamp's DC gain, read at the latch instant | `channel_at_latch` | levels deck (curves), swing deck (delay and pole) |
| thermal noise, drawn apart for every comparator | `thermal_noise` | noise deck (estimate) |
| supply coupling of 50 mV at 250 MHz on VCC, growing with the level as if full scale followed VCC | `supply_coupling` | supply deck |
| the four coarse comparators at their DC levels | `coarse_bit` | levels deck |
| the encoder's equations, with the MSB gate and the clamp | `encode` | logic of efold_enc |

ENOB comes from the same three-parameter sine fit as the transistor benches use (`enob` in benches/adc_measure.py).

## The model bench

`python3 -m model.bench model` runs, each in its own folder of the run:

1. benches/model_levels.sp, a DC sweep of the input with the T/H tracking and the masters transparent: the fifteen fine levels and the ±400 mV outer crossings from the master outputs, the four coarse levels, and each fine channel's ring tap and preamp output against the input.
2. benches/model_step.sp, a transient of efold_bias, efold_clk and efold_front clocked at 4 GHz: +350 mV held in cycle 1 (droop), a step to 0 early in its track phase (the track response), and +20 mV stepped in 30 ps after the sampling edge of cycle 4. What reaches the T/H output by the end of that hold phase is the feed-through, and what reaches the T3 preamp output when the masters latch, less the feed-through, is the late-input weight.
3. benches/model_swing.sp, the step deck's circuit from the step deck's start, on a sine at 1531.25 MHz and -0.5 dBFS for 28 conversions. Consecutive samples lie up to 0.70 V apart, so every channel crosses whole folds between conversions, as at 1.9 GHz, while the tone stays off the agreement bench's. Two fits are made on its conversions after the first four (described below): the T/H switch's delays and each fine channel's delay and time constant.
4. benches/model_noise.sp, the levels deck's circuit from the levels deck's own start, with a .noise analysis at T3's crossing at zero input, and benches/rppd_noise.sp, which must show rppd making 4kTR of noise in .noise (0.9 to 1.1 of it) or the bench fails.
5. benches/model_clock_noise.sp, efold_clk with the clock loads of efold_top: its output noise at the switching point over the slope of its edges.
6. benches/model_supply.sp, the step deck's circuit with 50 mV at 250 MHz on VCC and the input at T2's crossing near +350 mV, from the step deck's start.

It then converts 4096 samples of a 1899.41 MHz sine at -0.5 dBFS without the aggressor (`enob_bits`, the stretch row of 3.7 bits) and with it (`enob_aggressor_bits`, at least 3.5 bits at every corner), and writes the parameters to params.json in its run folder, where `make plots` finds them.

`python3 -m model.bench agree` runs the levels, step and swing decks beside two transistor runs of the whole converter (benches/sine.sp at 531.25 and 1906.25 MHz, 128 conversions each, the first four edges skipped), and the model without noise, jitter or aggressor on the same samples. `enob_delta_bits` is the gap at 531.25 MHz (at most 0.25 bit at tt, locked) and `enob_delta_1g9_bits` the gap at 1906.25 MHz (at most 0.1 bit at tt, the project row model_agreement_1g9). CI runs it at tt. `make agree-corners` runs it at tt, slow and fast, one corner at a time, and its results are given below.

`python3 -m model.bench static` runs the levels deck alone and quantizes the same 4096 samples of the 1899.41 MHz sine at the DC levels, with no timing, settling or noise term (`enob_static_bits`). A comparator level moved by a slip shows there at a fraction of the model bench's cost, so the project row enob_static (at least 3.5 bits at every corner) catches the planted fault that moves the model.

## Large-signal settling

The step deck reads the T/H's clock at the zero crossing of its differential clock, but the switch opens later than that. At slow the T/H output keeps following the input for about 20 ps after the crossing, and it stays held for about 8 ps past the falling crossing before it slews onto the input. The swing deck's first fit moves the model's hold edge and its track edge by the two delays (from 0 to 40 ps and from -10 to 30 ps, in 2.5 ps steps) that bring the model's T/H waveform closest to the transistor's, by least squares over the conversions. The sampling instant, the time left to the latch and the held level all follow from the moved edges.

A fine channel has two parts with different behaviour. The folders and the ring are slow but nearly linear in their small tap voltage (about 70 mV), and the preamp after them is fast but limits. So the model takes each ring tap's DC curve of the T/H output from the levels deck, delays it and passes it through one pole, and only then applies the preamp's DC gain, the preamp output against the tap from the same sweep. A pole placed after the preamp's curve, as in the earlier model, rounds a limited, almost square waveform and moves its zero crossings, which is where the masters decide. The second fit chooses each channel's delay (0 to 160 ps, in 2.5 ps steps) and time constant (5 to 200 ps, 40 steps) so that the model's tap meets, at the latch instants, the tap voltage that the transistor preamp output stands for through the preamp's DC gain. Instants where the preamp output exceeds 70 % of its largest value are left out of that fit, because there the gain curve is too flat to invert. The bench prints the rms that each fit leaves (about 5 mV of tap at slow).

The fitted delays come out at 60 to 90 ps at slow, against 50 to 76 ps when the same kind of fit was made on the preamp outputs after the step deck's single 350 mV step. The masters themselves hold no memory that matters: a fit of the master output at the latch on the preamp output and the master's previous decision gave the previous decision at most 4 % of the preamp's weight, with no consistent sign (diagnostic run at slow, note on the model agreement at 1.9 GHz at the slow corner in doc/).

## Noise and jitter

ngspice devices are silent in transient and ngspice has no periodic noise analysis, so both noise terms are estimates from .noise at a static operating point, and every figure that rests on them says so. The front end's noise is the preamp output noise of T3, integrated from 1 MHz to 100 GHz (where the spectrum has fallen to about 1 % of its peak) and divided by the gain from the input, in track mode with the masters transparent. It is taken at T3's crossing at zero input only, because every other operating point of efold_front costs about a minute of gmin stepping at the fast corner. At tt the four channels read 495 (T3), 506 (T1) and 552 uV (T0 and T2) in an earlier noise deck that took all four (`signoff sim` at tt, 2026-12-21, extracted core), so the interpolated channels carry about 11 % more than the figure the model uses. The 50 ohm resistors of the source and the clocks are silent, because the source's own noise and jitter are counted apart. KLU gives wrong .noise results, so the analysis runs on the sparse solver, and the reader refuses a noise line that the log does not put after "Using SPARSE 1.3".

The clock deck holds efold_bias, efold_clk and its loads as in efold_top (efold_th, the sixteen comparator latches and the ten output flip-flop latches with their wire). Its output noise with CLKP = CLKN, integrated from 1 MHz to 100 GHz, over the slope of the T/H clock's rising edge in a 700 ps transient, is efold_clk's jitter. The model adds it to the source's 200 fs in quadrature.

## Supply coupling

An AC run treats the latches as linear, so this term comes from a transient with the comparators clocked at 4 GHz and the aggressor on VCC. The input is held for 13 conversions at T2's crossing near +350 mV, taken from the levels deck of the same run, with a ±5 mV dither at 1 GHz whose response gives the channel's slope. At every master latch instant the reader takes the preamp output and fits it to a constant, the slope, a one-conversion memory and sin and cos at 250 MHz. The error over the slope and over the aggressor is the input-referred coupling at that level.

The coupling grows with the distance from zero, as if full scale followed VCC: earlier versions of the deck read 19.4 mV/V at +78 deg for T1 at -300 mV against 24.6 mV/V at -113 deg for T2 at +350 mV, 17.5 mV/V for T1 at +300 mV, and 1 to 2 mV/V for T3 at 0 mV (`signoff sim` at tt, 2026-12-21, extracted core). The model therefore scales the error with the level, with T2's figure over its level as the gain and its phase against the ripple, and the deck holds only that level, where the coupling is largest. The note on the supply fit in doc/ gives the fit's stability (13 conversions is the fewest that holds within about 10 %). The supply deck loads the output flip-flop clock with 160 fF a side, the ten latches that efold_clk's design assumes, while the step deck adds the 25 fF of wire that efold_back carries (185 fF); the two were not made alike, and that clock reaches the comparators only through efold_clk's shared receiver.

## Results

From the model bench of the CI run in a clean clone of commit 1180ad5 on 2026-12-21 (drawn core from its extraction, comparator masters delayed behind the T/H by efold_clk's two RC-loaded stages, folder tails at 0.8 mA with bleeds). Noise and jitter are estimates from .noise.

| Parameter | tt | slow | fast |
|---|---|---|---|
| T/H clock's rising crossing after the CLKP edge (ps) | 13.5 | 15.2 | 11.9 |
| T/H switch opening after that crossing (ps) | 17.5 | 20.0 | 12.5 |
| T/H back in track after its clock's falling crossing (ps) | 7.5 | 10.0 | 5.0 |
| latch instant after the CLKP edge (ps) | 168.6 | 175.3 | 162.6 |
| track mode: natural frequency (GHz), damping, delay (ps) | 13.3, 0.58, 15.3 | 11.6, 0.58, 17.2 | 15.5, 0.58, 12.3 |
| droop over the hold phase (% of the held value) | -0.097 | -0.037 | -0.127 |
| feed-through (% of the input's change) | 2.65 | 2.85 | 2.44 |
| late-input weight, less the feed-through (%) | -0.39 | -0.99 | -0.23 |
| fine channels, ring tap: delay (ps) | 97.5 to 112.5 | 100 to 107.5 | 75 to 95 |
| fine channels, ring tap: time constant (ps) | 30 to 44 | 48 to 64 | 30 to 44 |
| rms left by the tap fit (mV of tap) | 5.2 to 7.2 | 6.8 to 8.7 | 3.1 to 5.0 |
| front-end noise at T3, input-referred (uV rms, estimate) | 454 | 399 | 529 |
| efold_clk jitter (fs rms, estimate) | 92 | 102 | 82 |
| supply coupling (% of the level a volt of VCC), phase (deg) | 4.91, -107.1 | 11.10, -106.8 | 3.25, -107.4 |
| ENOB at 1899.41 MHz without the aggressor (bits) | 3.742 | 3.631 | 3.712 |
| ENOB at 1899.41 MHz with 50 mV at 250 MHz on VCC (bits) | 3.739 | 3.622 | 3.709 |

The T/H clock's crossing is the aperture less the switch delay. The binding row model.enob_aggressor_bits (at least 3.5 bits) is met at every corner, by 0.12 bit at slow. The stretch row enob_clean (at least 3.7 bits) is missed at slow (3.631). The folder gain is twice what it was on commit 369feca, so the ring taps swing twice as far and the tap fit leaves more millivolts, about the same share of the swing. With the masters at the falling CLKP edge (commit 8186a0e) the same bench read 3.528, 3.013 and 3.597 bits with the aggressor, which is what the transistor converter did there (3.021 bits at 1906.25 MHz at slow). The tap delays now come out longer than on that commit (67.5 to 90 ps), because a delay and a time constant trade against each other at a single latch instant, so they describe the channel at its latch rather than its step response. The late-input weight is negative at every corner: when the masters latch, the T3 preamp output carries less of the step than the T/H output took by feed-through, and the model keeps the difference as measured. The supply coupling moved with the latch instant, since the supply deck reads the masters. The aggressor moves the figures by less than 0.01 bit.

The agreement bench on the same circuit, at tt from that CI run and at slow and fast from `signoff sim signoff/errfreefold.toml agree --corner slow,fast` on commit 1180ad5 (what `make agree-corners` runs):

| Corner | Transistors, 531.25 MHz | Model | Gap | Transistors, 1906.25 MHz | Model | Gap |
|---|---|---|---|---|---|---|
| tt | 3.940 | 3.957 | 0.017 | 3.880 | 3.769 | 0.110 |
| slow | 3.882 | 3.910 | 0.028 | 3.837 | 3.658 | 0.179 |
| fast | 3.684 | 3.685 | 0.001 | 3.670 | 3.705 | 0.035 |

At 1906.25 MHz the model reads below the transistors at tt and slow since the folder gain was doubled, and the project's row on the gap at tt (at most 0.1 bit) stands on the pending list. The note on DNL and INL at the fast corner gives the fits that were tried. On commit 369feca, before that change, the gaps at 1906.25 MHz were 0.059, 0.011 and 0.052 bit. On commit 8186a0e, with the masters at the falling edge, the gaps at 1906.25 MHz were 0.083, 0.009 and 0.040 bit, and before the swing deck the model read 0.10 to 0.19 bit above the transistors at 531.25 MHz and 0.22 to 0.90 bit above them at 1906.25 MHz (commit 9754bd4). The notes on the model agreement near 1.9 GHz and at 1.9 GHz at the slow corner in doc/ tell what was found and tried.

The static bench read 3.980 bits at tt, 4.004 at slow and 3.734 at fast (same run as the model bench). Fast reads lowest because its levels lie about 6 % wider, so the same sine spans less of its range.

CPU of the simulations of the model bench in that CI run (start and run of every deck): 136 CPU-s at tt, 148 at slow and 362 at fast, of which the swing deck took 50, 54 and 65. The static bench took 8, 13 and 39 CPU-s. The agreement bench takes 12 to 24 CPU-minutes a corner, almost all of it in its two transistor runs. These runs shared the machine with other simulations, which spreads such figures by about a fifth.

## The fault that moves the model

tests/faults/outer_pair_on_wrong_taps.patch wires folder A's +300 mV pair to the taps p8 and n0 of folder B's outer pair, a slip of one row when pairs are copied, and rebuilds the drawn core from it. Folder A's +300 mV level then sits near +410 mV, the interpolated +350 mV level moves with it and the +250 mV level is lost. The model bench at tt then read 2.285 bits with the aggressor (`signoff sim` of the patched copy, 2026-12-21) against 3.859. The fault is now aimed at the static bench's row enob_static, which needs only the levels deck.
