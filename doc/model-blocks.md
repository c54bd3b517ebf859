# Block simulations for the model's noise, jitter and supply terms

The Python model adds three terms that come from block simulations at each corner: the input-referred noise of the front end, the jitter that efold_clk adds, and the supply coupling at the fine comparators. Each is a plain deck in benches/ that runs through benches/tempstart.py like every other command bench, with a reader in model/ that prints its figures as `name = value` lines and exits non-zero on a missing, garbled or incomplete run.

| Term | Deck | Reader command | Figure the model uses |
|---|---|---|---|
| front-end noise (estimate) | benches/model_noise.sp | `python3 -m model.noise --check-rppd && python3 -m model.noise run.log` | `noise_uv`, input-referred rms in uV |
| clock jitter (estimate) | benches/model_clock_noise.sp | `python3 -m model.noise --clock run.log` | `clock_jitter_fs`, rms of the T/H sampling edge in fs |
| supply coupling | benches/model_supply.sp | `python3 -m model.supply supply.txt` | `supply_gain` (V of input per V of VCC) and `supply_phase_deg` |

The noise deck runs with `--per-point`, the other two without a flag:

```
python3 benches/tempstart.py --per-point benches/model_noise.sp && python3 -m model.noise --check-rppd && python3 -m model.noise run.log
python3 benches/tempstart.py benches/model_clock_noise.sp && python3 -m model.noise --clock run.log
python3 benches/tempstart.py benches/model_supply.sp && python3 -m model.supply supply.txt
```

## Noise of the front end

ngspice devices are silent in transient and ngspice has no periodic noise analysis, so the noise term is an estimate from .noise at a static operating point, in track mode. The deck holds efold_bias and efold_front with its wire loads, with the clocks static through 50 ohm as in the psrr bench (T/H tracking, masters transparent, slaves holding) and the input through 50 ohm a side. Each fine channel sits at its threshold nearest zero input (t3 at 0 mV, t0 at +50 mV, t2 at -50 mV, t1 at +100 mV), found as zero(...) on one DC sweep of the input by `tempstart.py --per-point`. For each channel we integrate the noise of the preamp output (pKp - pKn) from 1 MHz to 100 GHz and divide it by the gain from the input to that output, so the estimate is in volts of Vid.

The 50 ohm source and clock resistors are silent (`noisy=0`), because the source's own noise and jitter are counted apart from the converter's. The reader checks that each point landed on its crossing (preamp output within 0.1 mV of zero), that the spectrum at 100 GHz has fallen under a tenth of its peak (it reads 0.006 to 0.016), and that the log names the sparse solver before every noise line.

KLU gives wrong .noise results, and the header of every corner asks for it. Each block of the deck therefore starts with `option sparse`, and the log shows "Using SPARSE 1.3 as Direct Linear Solver" before each noise analysis. The start and the sweep keep KLU, which is faster there.

A noise figure is only as good as the noise of the kit's resistors. `model.noise --check-rppd` runs benches/rppd_noise.sp (one rppd resistor, the preamp load, fed by a silent current source) after the corner's header and compares its noise at 1 MHz with 4kTR at the corner's temperature. The reader refuses the front end's figures unless that ratio lies between 0.9 and 1.1 in the same run folder. It read 1.0000 at all three corners.

## Clock jitter

The jitter is an estimate too: the rms noise of efold_clk's output with its input held at the switching point (CLKP = CLKN = VCC - 0.3 V through 50 ohm a side), divided by the slope of the output edge at its crossing. The deck holds efold_bias, efold_clk and the clock loads of efold_top: efold_th with 20 fF of wire on the T/H clock, the sixteen comparator latches (eight masters and eight slaves) with 35 fF of wire, and the ten output flip-flop latches with 25 fF. The latches' data inputs sit at a decided level from a bench source, because only their clock pairs load the clock.

A 700 ps transient of the same deck, clocked as the converter benches clock it (4 GHz, 25 ps 20-80 edges, 50 ohm a side), gives the slopes. The T/H samples on the rising edge of thp - thn and the comparator masters latch on the falling edge of cmp - cmn, so those are the edges we take. The reader takes the last edge of each kind and requires it to agree with the one before within 5 %. It prints both jitters, and `clock_jitter_fs` is the T/H one. The noise is integrated from 1 MHz to 100 GHz, where the spectrum has fallen to 2 to 5 % of its flat 32 nV/rtHz (integrating on to 1 THz adds 0.7 %).

The transient starts from the start's `.ic` lines, but ngspice uses those only for a transient, so the two noise analyses find their operating points from scratch. They need gmin stepping at every corner, and `option noopiter` sends them straight there, which halved the run at the fast corner.

## Supply coupling

The specification's aggressor is 50 mV at 250 MHz on VCC. An AC run treats the latches as linear, so this figure comes from a transistor transient of efold_bias, efold_clk and efold_front, with the clock and IREF driven as in the sine bench and the output flip-flop clock loaded by the 160 fF a side that efold_clk's design assumes for the ten latches of efold_back. The input is held at two DC levels for 13 conversions each, first at t2's threshold near +350 mV and then at t1's near +300 mV.

Full scale moves by several percent over the corners (t2's crossing lies at 353.5 mV at tt, 335.7 mV at slow and 371.4 mV at fast), and a level beside its crossing reads the folder and preamp gains, which follow VCC, times that distance as supply coupling, although no decision sees it. So the deck first finds both crossings on a DC sweep of the input, with the T/H tracking and the clocks at rest, and puts the levels there. The transient then finds them within 0.1 to 1.4 mV.

At every master latch instant, the falling crossing of cmp - cmn found in the waveform, the reader reads the four preamp outputs, VCC and the input. It leaves out the first two conversions at each level and fits the channel at that level's crossing to a constant, the input's slope, a one-conversion memory term, and sin and cos at 250 MHz. The same fit of VCC gives the aggressor's phasor. The error phasor divided by the slope and by the aggressor's phasor is the input-referred coupling in V/V, with its phase against the VCC ripple at the latch instants. The latch falls 140 ps after the rising CLKP edge (138.5 to 142.4 ps over the corners, printed as `supply_latch_after_clkp_rise_ps`).

The slope comes from the same run. A +-5 mV square wave at 1 GHz rides on each level, and its amplitude in the latched samples is the small-signal gain at that operating point. The dither and the level change 272.5 ps after a sampling edge, after the masters have latched. The first conversion after each dither step still carries about a tenth of the step, which the memory term takes up. The note on the supply fit in doc/ gives the numbers, and those of a run with the levels beside their crossings.

`supply_gain` is the larger of the two channels, and `supply_phase_deg` is its phase. The coupling behaves like a full scale that follows VCC. In a first version of the deck, with levels at the nominal thresholds and t1 measured at -300 mV, t1 read 19.4 mV/V at +78 deg against 24.6 mV/V at -113 deg for t2 at +350 mV (tt, both within 4 mV of their crossings), and t3 at 0 mV read 1 to 2 mV/V. Thresholds below zero therefore move against those above it, and a model that gives every threshold one phase gets the size of the error right but not its sign below zero.

## Results

`signoff sim` of each deck at each corner on 2026-12-21, with the core extracted (efold_fold, efold_interp, efold_preamp) and every other block from its schematic. CPU is start_cpu_s plus run_cpu_s from command.log, plus 1.2 s for the rppd check of the noise deck. The CPU of one deck varies by up to a fifth from run to run on this machine, as the supply deck's two runs at tt show.

| Corner | noise_uv (estimate) | channels t0, t1, t2, t3 (uV) | CPU (s) |
|---|---|---|---|
| tt | 551.7 | 551.5, 506.2, 551.7, 494.7 | 29.3 |
| slow | 470.9 | 470.8, 436.4, 470.9, 426.4 | 69.8 |
| fast | 681.8 | 681.5, 610.8, 681.8, 597.3 | 405.5 |

| Corner | clock_jitter_fs, T/H (estimate) | comparator clock (fs) | T/H output noise (uV) and slope (mV/ps) | CPU (s) |
|---|---|---|---|---|
| tt | 88.4 | 110.1 | 3479.5, 39.35 | 28.4 |
| slow | 97.9 | 121.8 | 3400.0, 34.72 | 35.9 |
| fast | 79.0 | 97.5 | 3493.4, 44.20 | 69.9 |

| Corner | supply_gain (mV/V) | supply_phase_deg | t1 near +300 mV | CPU (s) |
|---|---|---|---|---|
| tt | 22.14 | -106.1 | 17.54 mV/V at -96.4 deg | 84.6 to 99.2 |
| slow | 23.96 | -105.7 | 18.63 mV/V at -97.6 deg | 145.5 |
| fast | 19.86 | -104.4 | 16.46 mV/V at -96.9 deg | 220.9 |

Every run is within the budgets in "errfreefold architecture", section Accuracy, of 1 mV rms of thermal noise and 150 fs of jitter from efold_clk (both estimates). The supply figure is 1.0 to 1.2 mV of input error at 50 mV of aggressor.

### How stable the supply fit is

At tt, t2's level keeps 10 conversions after the first is dropped for want of a previous dither and two more for settling, and t1's keeps 11. Dropping one more conversion moved t2 from 22.1 to 24.1 mV/V and t1 from 17.5 to 17.8 mV/V, and half of them (5) read 20.4 mV/V at -145 deg and 12.7 mV/V at -91 deg. With 14 conversions a level the same deck read 22.4 mV/V at -106.0 deg and 17.7 mV/V at -94.7 deg, so 13 is the fewest that hold within about 10 %. The fit's residual is 78 to 126 uV at every corner. A drift term was tried and left out. Over 10 or 11 conversions, less than an aggressor period, it raised the figures by 13 to 27 % and turned t2's phase by 33 deg at every corner, away from the 22.6 mV/V at -105 deg that the first version of the deck read for t2 over 15 conversions and a whole period. Without it the short fit agrees with that within 2 % and 1 deg.

## CPU

The model bench runs all three decks at every corner, and a planted fault reruns them, so we aim at 10 CPU-s for each noise deck and 90 CPU-s for the supply deck at tt. The supply deck takes 85 to 99 s at tt, 12 s of it in the DC sweep that finds the crossings, which starts from scratch because ngspice uses the start's `.ic` lines only for a transient. A 5 ps step limit reads the same figures as 2 ps in 12 % less CPU, and 10 ps stopped with "timestep too small". The noise decks miss their aim, because every operating point of efold_front or efold_clk that does not start from nodesets costs 6 to 12 CPU-s at tt, and at the fast corner even those that do fall into gmin stepping and cost about a minute each. The note on the model's operating points in doc/ gives the details.

Over the three corners the three decks take about 1100 CPU-s, half of it at the fast corner, and a fault that reruns them takes as much again.
