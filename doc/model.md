# The converter model

The Python model in model/ converts a coherent sine in numbers, as the transistor converter would at one corner, so that records too long for a transistor run (4096 conversions) can still be judged. Every parameter comes from a block simulation that the model's own command bench runs at that corner, through the corner's header and netlist, with efold_front and its wire loads and the drawn core from its extraction. Nothing is taken from another bench or from an earlier run.

## What it computes

Volts are input-referred throughout (Vid, full scale +-400 mV), because the comparator levels come from a DC sweep of the converter's own input. For each conversion n, model/adc.py takes these steps, one function each:

| Step | Function | From |
|---|---|---|
| hold edge at the clock edge plus the clock path's delay, with the source's 200 fs and efold_clk's jitter | `sampling_instants` | step deck (delay), clock deck (jitter, estimate) |
| track-mode response: two poles and a delay, unity at DC | `track_response`, `tracked` | step deck |
| droop over the hold phase, in proportion to the held value | `droop` | step deck |
| feed-through of the input's change during hold | `feedthrough` | step deck |
| the next track value that reaches the preamps before the masters latch (design review case S1) | `late_input` | step deck |
| each fine channel: its DC curve of the T/H output, delayed and through one pole, read at the latch instant | `hold_track_waveform`, `channel_at_latch` | levels deck (curves), step deck (delay and pole) |
| thermal noise, drawn apart for every comparator | `thermal_noise` | noise deck (estimate) |
| supply coupling of 50 mV at 250 MHz on VCC, growing with the level as if full scale followed VCC | `supply_coupling` | supply deck |
| the four coarse comparators at their DC levels | `coarse_bit` | levels deck |
| the encoder's equations, with the MSB gate and the clamp | `encode` | logic of efold_enc |

ENOB comes from the same three-parameter sine fit as the transistor benches use (`enob` in benches/adc_measure.py).

## The model bench

`python3 -m model.bench model` runs, each in its own folder of the run:

1. benches/model_levels.sp, a DC sweep of the input with the T/H tracking and the masters transparent: the fifteen fine levels and the ±400 mV outer crossings from the master outputs, the four coarse levels, and each fine channel's preamp output against the input.
2. benches/model_step.sp, a transient of efold_bias, efold_clk and efold_front clocked at 4 GHz: +350 mV held in cycle 1 (droop), a step to 0 early in its track phase (the track response and each channel's settling), and +20 mV stepped in 30 ps after the sampling edge of cycle 4. What reaches the T/H output by the end of that hold phase is the feed-through, and what reaches the T3 preamp output when the masters latch, less the feed-through, is the late-input weight.
3. benches/model_noise.sp, the levels deck's circuit from the levels deck's own start, with a .noise analysis at T3's crossing at zero input, and benches/rppd_noise.sp, which must show rppd making 4kTR of noise in .noise (0.9 to 1.1 of it) or the bench fails.
4. benches/model_clock_noise.sp, efold_clk with the clock loads of efold_top: its output noise at the switching point over the slope of its edges.
5. benches/model_supply.sp, the step deck's circuit with 50 mV at 250 MHz on VCC and the input at T2's crossing near +350 mV, from the step deck's start.

It then converts 4096 samples of a 1899.41 MHz sine at -0.5 dBFS without the aggressor (`enob_bits`, the stretch row of 3.7 bits) and with it (`enob_aggressor_bits`, at least 3.5 bits at every corner), and writes the parameters to params.json in its run folder, where `make plots` finds them.

`python3 -m model.bench agree` runs the levels and step decks at tt beside two transistor runs of the whole converter (benches/sine.sp at 531.25 and 1906.25 MHz, 128 conversions each, the first four edges skipped), and the model without noise, jitter or aggressor on the same samples. `enob_delta_bits` is the gap at 531.25 MHz (at most 0.25 bit at tt), and `enob_delta_1g9_bits` the gap near 1.9 GHz.

## Noise and jitter

ngspice devices are silent in transient and ngspice has no periodic noise analysis, so both noise terms are estimates from .noise at a static operating point, and every figure that rests on them says so. The front end's noise is the preamp output noise of T3, integrated from 1 MHz to 100 GHz (where the spectrum has fallen to about 1 % of its peak) and divided by the gain from the input, in track mode with the masters transparent. It is taken at T3's crossing at zero input only, because every other operating point of efold_front costs about a minute of gmin stepping at the fast corner. At tt the four channels read 495 (T3), 506 (T1) and 552 uV (T0 and T2) in an earlier noise deck that took all four (`signoff sim` at tt, 2026-12-21, extracted core), so the interpolated channels carry about 11 % more than the figure the model uses. The 50 ohm resistors of the source and the clocks are silent, because the source's own noise and jitter are counted apart. KLU gives wrong .noise results, so the analysis runs on the sparse solver, and the reader refuses a noise line that the log does not put after "Using SPARSE 1.3".

The clock deck holds efold_bias, efold_clk and its loads as in efold_top (efold_th, the sixteen comparator latches and the ten output flip-flop latches with their wire). Its output noise with CLKP = CLKN, integrated from 1 MHz to 100 GHz, over the slope of the T/H clock's rising edge in a 700 ps transient, is efold_clk's jitter. The model adds it to the source's 200 fs in quadrature.

## Supply coupling

An AC run treats the latches as linear, so this term comes from a transient with the comparators clocked at 4 GHz and the aggressor on VCC. The input is held for 13 conversions at T2's crossing near +350 mV, taken from the levels deck of the same run, with a ±5 mV dither at 1 GHz whose response gives the channel's slope. At every master latch instant the reader takes the preamp output and fits it to a constant, the slope, a one-conversion memory and sin and cos at 250 MHz. The error over the slope and over the aggressor is the input-referred coupling at that level.

The coupling grows with the distance from zero, as if full scale followed VCC: earlier versions of the deck read 19.4 mV/V at +78 deg for T1 at -300 mV against 24.6 mV/V at -113 deg for T2 at +350 mV, 17.5 mV/V for T1 at +300 mV, and 1 to 2 mV/V for T3 at 0 mV (`signoff sim` at tt, 2026-12-21, extracted core). The model therefore scales the error with the level, with T2's figure over its level as the gain and its phase against the ripple, and the deck holds only that level, where the coupling is largest. The note on the supply fit in doc/ gives the fit's stability (13 conversions is the fewest that holds within about 10 %). The supply deck loads the output flip-flop clock with 160 fF a side, the ten latches that efold_clk's design assumes, while the step deck adds the 25 fF of wire that efold_back carries (185 fF); the two were not made alike, and that clock reaches the comparators only through efold_clk's shared receiver.

## Results

From the CI run of commit 6f4adf9 on 2026-12-21 (model and agree benches, drawn core from its extraction). Noise and jitter are estimates from .noise.

| Parameter | tt | slow | fast |
|---|---|---|---|
| hold edge after the CLKP edge (ps) | 14.4 | 16.2 | 12.8 |
| latch instant after the CLKP edge (ps) | 140.1 | 142.1 | 138.4 |
| track mode: natural frequency (GHz), damping, delay (ps) | 13.2, 0.57, 15.3 | 11.6, 0.58, 17.5 | 15.3, 0.58, 12.0 |
| droop over the hold phase (% of the held value) | -0.093 | -0.029 | -0.098 |
| feed-through (% of the input's change) | 2.64 | 2.85 | 2.40 |
| late-input weight, less the feed-through (%) | -1.09 | -2.08 | -0.80 |
| fine channels: delay (ps) | 46 to 68 | 50 to 76 | 44 to 60 |
| fine channels: time constant (ps) | 30 to 55 | 34 to 55 | 27 to 49 |
| front-end noise at T3, input-referred (uV rms, estimate) | 495 | 426 | 597 |
| efold_clk jitter (fs rms, estimate) | 88 | 98 | 79 |
| supply coupling (% of the level a volt of VCC), phase (deg) | 6.26, -106.1 | 7.13, -105.7 | 5.35, -104.6 |
| ENOB at 1899.41 MHz without the aggressor (bits) | 3.860 | 3.918 | 3.735 |
| ENOB at 1899.41 MHz with 50 mV at 250 MHz on VCC (bits) | 3.859 | 3.917 | 3.735 |

The late-input weight is negative at every corner: when the masters latch, the T3 preamp output carries less of the step than the T/H output took by feed-through (1.6 % against 2.6 % at tt), so none of the next track value reaches the preamps by then, and the model keeps the difference as measured. The aggressor costs at most 0.001 bit, because 50 mV on VCC moves a level near full scale by only about 1.1 mV. Fast reads lowest. Its levels lie about 6 % wider (the outer fine levels at +-371 mV against +-354 mV at tt), so the same 378 mV sine spans less of its range, which accounts for at least part of that; we have not separated it from the other terms.

The agreement bench read, at tt:

| Tone | Transistor converter | Model, noise terms off | Gap |
|---|---|---|---|
| 531.25 MHz | 3.805 bits | 3.985 bits | 0.180 bit (at most 0.25) |
| 1906.25 MHz | 3.620 bits | 3.863 bits | 0.243 bit (printed) |

The model stays above the transistors at both tones. The note on the model agreement near 1.9 GHz in doc/ tells what was found and tried.

CPU in that run (8 cores, start and run of every simulation): the model bench took 13.1 CPU-minutes over the three corners, and the agreement bench 20.6, almost all of it in its two transistor runs of about 9 CPU-minutes each.

## The fault that moves the model

tests/faults/outer_pair_on_wrong_taps.patch wires folder A's +300 mV pair to the taps p8 and n0 of folder B's outer pair, a slip of one row when pairs are copied, and rebuilds the drawn core from it. Folder A's +300 mV level then sits near +410 mV, the interpolated +350 mV level moves with it and the +250 mV level is lost. The model bench at tt then read 2.285 bits with the aggressor (`signoff sim` of the patched copy, 2026-12-21) against 3.859, and the CI run caught it at every corner (FAULT_RUN).
