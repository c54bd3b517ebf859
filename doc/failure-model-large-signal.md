# Model agreement at 1.9 GHz at the slow corner

## What failed

At slow (ss, 3.0 V, -20 C) the agreement bench read 3.021 bits for the transistor converter at 1906.25 MHz and 3.923 bits for the model on the same samples, a gap of 0.90 bit, and 67 of the 128 codes differed (`signoff sim signoff/errfreefold.toml agree --corner slow`, commit 9754bd4, extracted core). At tt the gap was 0.243 bit. The model bench's own figure at slow, 3.917 bits, therefore said nothing about a converter that fails its 3.5 bits there.

## Cause

We ran efold_front with efold_clk on the agreement bench's own 1906.25 MHz sine at slow for 128 conversions, with the T/H output, the ring taps, the preamp outputs and the master outputs saved (a diagnostic deck of the model bench's circuit, run through `signoff sim` from a scratch configuration and not kept). Decoded at the master outputs, its codes read 3.07 bits and differ from the whole converter's in 2 of 128 conversions, so the back end plays no part. Three findings follow from that record.

1. The held value is right. The T/H output 35 ps into each hold phase, quantized at the DC levels, reads 3.95 bits.
2. The T/H switch is later than its clock's zero crossing. The T/H output keeps following the input for about 20 ps after the crossing that the model took as the hold edge, and it stays held for about 10 ps past the track edge before it slews onto the input. With those two delays the model's T/H waveform meets the transistor's within 16 mV rms, against 59 mV without them.
3. The fine channels are not settled when the masters latch, and not in the way the model had them. After a traversal of several folds a ring tap follows its DC curve of the T/H output only after 60 to 90 ps, where the step deck's 350 mV step had given the preamp outputs 50 to 76 ps. The model put the channel's pole after the preamp's DC curve, which is limited and nearly square, so the pole moved its zero crossings. The masters decide on the preamp output at the latch instant (1 or 2 differing decisions in 128 a channel). Their previous decision carries at most 4 % of the preamp's weight in a fit of the master output at the latch, with no consistent sign, so the masters carry no memory worth a term.

## Fix

The model bench has a new deck, benches/model_swing.sp, with efold_front on a -0.5 dBFS sine at 1531.25 MHz for 20 conversions. Consecutive samples lie up to 0.70 V apart, away from the agreement bench's tone. The levels deck now writes the ring taps as well. Two fits are made on the swing deck, as doc/model.md describes. The T/H's hold and track edges move by the delays that bring the model's T/H waveform closest to the transistor's, and each fine channel becomes its ring tap's DC curve, delayed and through one pole, then the preamp's DC gain. Every figure comes from the model bench's own runs at its corner, so the terms follow a change of the clock tree by themselves.

The agreement bench with this model read as below (`signoff sim signoff/errfreefold.toml agree --corner X`, commit 8186a0e, extracted core), against 0.10 to 0.19 bit at 531.25 MHz and 0.22 to 0.90 bit at 1906.25 MHz at commit 9754bd4.

| Corner | Transistors, 531.25 MHz | Model | Gap | Transistors, 1906.25 MHz | Model | Gap |
|---|---|---|---|---|---|---|
| tt | 3.805 | 3.889 | 0.084 | 3.620 | 3.538 | 0.083 |
| slow | 3.776 | 3.788 | 0.012 | 3.021 | 3.013 | 0.009 |
| fast | 3.621 | 3.676 | 0.055 | 3.560 | 3.599 | 0.040 |

Two other forms were tried on the same records and not kept. A pole after the preamp's DC curve, fitted on the 1906.25 MHz record itself, read 3.33 to 3.57 bits at slow against 3.07 at the masters. Adding the rms that the tap fit leaves (about 5 mV of tap) as a random error at each decision made the model too pessimistic at slow: 3.502 bits at 531.25 MHz against 3.776, and 2.832 at 1906.25 MHz against 3.021.

When efold_clk delayed the comparator tree (masters 168.6 ps after the CLKP edge at tt against 140.1 ps, about 22 ps after the T/H tracks again), a run of the agreement bench showed that the model let the feed-through grow until the latch, while the T/H stops taking it when its hold phase ends. The feed-through now ends with the hold phase, which leaves the figures of the table above as they were, since there the masters latched before the T/H tracked again. The later latch also left 11 of the swing deck's 16 latch instants limiting at T3's preamp at fast, too few for the fit, so the deck now runs 28 conversions. On the present circuit the gaps at 1906.25 MHz are 0.059 bit at tt, 0.011 at slow and 0.052 at fast (the model note gives the runs).
