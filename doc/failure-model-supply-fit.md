# Supply fit of the model's transient

## Memory of the dither

The first supply deck held the input at four thresholds (-300, 0, +250 and +350 mV, 17 conversions each) with the +-5 mV dither on top, and fitted each channel to a constant, the dither's slope, and sin and cos at 250 MHz. The fit left 0.3 to 0.9 mV rms of input-referred residual, several times the supply error it was after, and adding a drift term moved the figure by up to 70 % (t0 at +250 mV read 17.7 mV/V without it and 30.2 mV/V with it; signoff sim at tt, 2026-12-21).

The latched samples showed the cause. The first conversion after each dither step falls about a tenth short of the second: t3 at 0 mV read -21.8 mV and then -26.2 mV at its preamp output for the same +5 mV, and +20.7 mV and then +24.9 mV for -5 mV. The front end carries a tenth of the last input step into the next conversion, and the fit took that as noise and as a lower slope (4.6 against 5.1).

The fit now has a memory term, the dither minus the dither of the conversion before. The residual fell to 85 to 120 uV, and the slope at t1 and t3 to 5.0 and 5.1, close to the 4.90 and 4.93 that the noise bench reads as small-signal gain at the same thresholds.

## Levels off the crossings

The levels first sat at the nominal thresholds. Full scale moves with corner, so the transient found t2's crossing 15.5 mV from +350 mV at slow and 22.5 mV from it at fast. A run at tt with both levels 20 mV beside their crossings (t2 17.8 mV and t1 25.5 mV from them) read 22.2 mV/V at -76 deg and 27.3 mV/V at +49 deg, against 24.6 mV/V at -113 deg and 19.4 mV/V at +78 deg on the crossings. The folder and preamp gains follow VCC, so the distance from the crossing, times their ripple, adds to the error phasor (15 mV/V there), although no decision sees it.

The deck now finds both crossings on a DC sweep of the input before the transient and puts the levels there. That sweep starts from scratch and costs about 12 CPU-s at tt and 14 CPU-s at fast. So that one sweep finds both, the second level is now t1's threshold at +300 mV instead of -300 mV. The reader refuses a level more than 10 mV from the crossing of the channel it measures.

For the CI budget the deck now holds one level, T2's crossing near +350 mV, where the coupling is largest, and takes that crossing from the levels deck of the same model bench run instead of a DC sweep of its own. At tt the model bench read 6.263 % a volt of VCC at -106.1 deg (22.0 mV/V at 351 mV) against 6.264 % from the two-level deck, in 25.5 CPU-s of run against 65.8 s (`signoff sim` of the model bench, 2026-12-21).

## The planted fault and the sweep window

In the CI run of 9837acf (2026-12-21) the supply deck still found its levels on a DC sweep of its own, between +320 and +390 mV of input. The planted fault that moves the model puts T2's upper crossing at +409 mV, so the measure found nothing, the model bench stopped at every corner, and signoff did not count the fault as caught (a bench that stops is no catch). The level now comes from the levels deck of the same run, wherever the crossing lies, and the reader fits the named channel there (`supply.coupling_of`). With the fault the model bench then read 2.285 bits with the aggressor at tt, and the next CI run caught the fault.
