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

ngspice devices are silent in transient and ngspice has no periodic noise analysis, so both noise terms are estimates from .noise at a static operating point, and every figure that rests on them says so. The front end's noise is the preamp output noise of T3, integrated from 1 MHz to 100 GHz (where the spectrum has fallen to about 1 % of its peak) and divided by the gain from the input, in track mode with the masters transparent. It is taken at T3's crossing at zero input only, because every other operating point of efold_front costs about a minute of gmin stepping at the fast corner. At tt the four channels read 495 (T3), 506 (T1) and 552 uV (T0 and T2), so the interpolated channels carry about 11 % more than the figure the model uses. The 50 ohm resistors of the source and the clocks are silent, because the source's own noise and jitter are counted apart. KLU gives wrong .noise results, so the analysis runs on the sparse solver, and the reader refuses a noise line that the log does not put after "Using SPARSE 1.3".

The clock deck holds efold_bias, efold_clk and its loads as in efold_top (efold_th, the sixteen comparator latches and the ten output flip-flop latches with their wire). Its output noise with CLKP = CLKN, integrated from 1 MHz to 100 GHz, over the slope of the T/H clock's rising edge in a 700 ps transient, is efold_clk's jitter. The model adds it to the source's 200 fs in quadrature.

## Supply coupling

An AC run treats the latches as linear, so this term comes from a transient with the comparators clocked at 4 GHz and the aggressor on VCC. The input is held for 13 conversions at T2's crossing near +350 mV, taken from the levels deck of the same run, with a ±5 mV dither at 1 GHz whose response gives the channel's slope. At every master latch instant the reader takes the preamp output and fits it to a constant, the slope, a one-conversion memory and sin and cos at 250 MHz. The error over the slope and over the aggressor is the input-referred coupling at that level.

The coupling grows with the distance from zero, as if full scale followed VCC: earlier versions of the deck read 19.4 mV/V at +78 deg for T1 at -300 mV against 24.6 mV/V at -113 deg for T2 at +350 mV, 17.5 mV/V for T1 at +300 mV, and 1 to 2 mV/V for T3 at 0 mV (tt). The model therefore scales the error with the level, with T2's figure over its level as the gain and its phase against the ripple, and the deck holds only that level, where the coupling is largest. The note on the supply fit in doc/ gives the fit's stability (13 conversions is the fewest that holds within about 10 %).

## Results

RESULTS

## The fault that moves the model

tests/faults/outer_pair_on_wrong_taps.patch wires folder A's +300 mV pair to the taps p8 and n0 of folder B's outer pair, a slip of one row when pairs are copied, and rebuilds the drawn core from it. FAULT
