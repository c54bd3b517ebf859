# Model agreement near 1.9 GHz

## What failed

The first model compared the held value with the fifteen levels of the DC sweep, as if each fine channel reached its settled output before the masters latch. Against the agreement bench's own transistor runs at tt (`signoff sim signoff/errfreefold.toml agree --corner tt`, 2026-12-20, extracted core) it read 3.950 bits at 531.25 MHz against 3.805 for the transistors, a gap of 0.145 bit, and 3.928 bits at 1906.25 MHz against 3.620, a gap of 0.308 bit. The row at 500 MHz was met, but the model overstated the converter near 1.9 GHz, where its own row is judged.

## Cause

At 531 MHz the transistor codes differ from the model's in 14 of 128 conversions, each by one code. In 10 of the 12 that we could trace to one comparator, the comparator is T0 or T2 (the interpolated channels) and it decides as it did one conversion earlier. The step deck of the model bench shows why: after a 350 mV step in track, the preamp outputs follow their DC curves of the T/H output only after a delay of 46 to 68 ps and a time constant of 30 to 55 ps at tt, the interpolated ones slowest (T0 66 ps and 43 ps, T2 68 ps and 55 ps). At the latch instant T2 still carries about a tenth of a large fold traversal, 13 mV at the preamp output or about 3 mV at the input.

## Fix

Each fine channel in the model is now its DC curve of the T/H output (preamp output against input, from the same DC sweep as the levels), delayed and passed through one pole, both fitted to the step deck at that corner, and the comparator decides on its sign at the latch instant. The T/H output between samples is the held level until the track edge, then settles onto the tracked input through the fitted two-pole response. With that term the same runs give 3.985 bits at 531.25 MHz (gap 0.180 bit) and 3.863 bits at 1906.25 MHz (gap 0.243 bit).

A memory of the comparator's previous decision (an input-referred hysteresis of 2 to 15 mV) was also tried in a script on the same records. It left 12 or more of the 128 codes different at every value, so it was not kept. What is left at 531 MHz is not explained yet.

That form of the channel was later replaced. The pole now sits on the ring tap, in front of the preamp's DC gain, and the T/H switch's delays are fitted as well, both on a full-scale sine of the model bench; the note on the model agreement at 1.9 GHz at the slow corner tells why.
