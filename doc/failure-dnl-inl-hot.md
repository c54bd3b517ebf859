# DNL and INL at the fast corner

## What was seen

The DNL and INL rows run their 20 mismatch seeds at tt, slow and fast. At fast (ff, 3.6 V, 85 C) the dnl bench first failed to read 7 of the 20 seeds. In five of them the +-350 mV levels of T0 and T2 fell outside their search windows, because full scale is about 6 % wide at fast, and two seeds did not reach an operating point. Once the windows were scaled by the full scale that T3's crossings give and the deck started at its first input, the extracted core read INL 0.3382 LSB and DNL 0.3093 LSB at fast (seed 10), against 0.2859 and 0.2439 LSB at tt and 0.2566 and 0.2063 LSB at slow. The limit is 0.3 LSB.

## Cause

We ran the dnl bench at fast on the schematic with mismatch left on in one group of devices at a time, and `mm_ok=0` on every other instance of a scratch copy of the cells. The table gives the rms INL over the 15 levels and 19 or 20 seeds, and the worst seed.

| Mismatch in | rms INL | Worst INL |
|---|---|---|
| every device | 0.088 LSB | 0.289 LSB |
| folder pair units | 0.067 LSB | 0.279 LSB |
| fine preamp pair units | 0.063 LSB | 0.250 LSB |
| master latches | 0.053 LSB | 0.185 LSB |

The three groups share the variance about 40, 35 and 25 %, and the rest is small. An npn13G2 pair's offset from area mismatch is a fixed ratio of saturation currents, so in volts it grows with absolute temperature. The preamps' and latches' offsets grow the same way, and they reach the input through the folder gain I R / 2VT, which falls as temperature rises. Their share therefore grows about as the square of absolute temperature, and seed 10 showed it as one channel's offset, T2's transitions at -250 and +150 mV both 0.35 LSB high. The interpolated channels T0 and T2 have about half the gain of T1 and T3 at their crossings, so their preamps and latches count most. With mismatch in the preamps alone, the channel offsets were 3.0 and 3.3 mV rms on T0 and T2 and 2.0 and 1.4 mV on T1 and T3.

## Attempts

Attempts 1 to 3 were scratch copies run on the schematic with the dnl bench at fast and 20 seeds (signoff sim, 2026-12-21). The extracted core was then drawn for attempt 3 and for the design we kept. The folder time constants come from the fold_step bench at tt, where the cells as they were read 46.4 ps for the folder on the schematic and 67.3 ps on the extracted core.

| Attempt | Change | Worst INL at fast | Other figures |
|---|---|---|---|
| 1 | folder pairs of eight units a side on 0.6 mA tails, loads and ring at two thirds of their resistance, master latches with four units a side in their input pairs | 0.315 LSB, schematic | rms 0.085 against 0.088 LSB |
| 2 | folder pairs of eight units a side on 0.6 mA tails, with 0.6 mA bleeds from VCC into each cascode emitter, so the loads keep 380 ohm and the folder gain is 1.5 times | 0.245 LSB, schematic | ENOB at 1906.25 MHz at slow 3.862 bits against 3.938 on the schematic |
| 3 | folder pairs of eight units a side on 0.8 mA tails with 1.2 mA bleeds, folder gain twice | 0.214 LSB, schematic; 0.2066 LSB, extracted (0.1669 at tt, 0.1468 at slow) | extracted: folder 89.3 ps, ENOB at 1906.25 MHz 3.573 bits at tt, 3.475 at slow and 3.615 at fast |
| kept | folder pairs of four units a side on 0.8 mA tails with 1.2 mA bleeds, folder gain twice (the sine figures with the `vcasq` follower still at Nx=4) | 0.2399 LSB, extracted (0.2039 at tt, 0.1869 at slow) | extracted: folder 68.4 ps, ENOB at 1906.25 MHz 3.880 bits at tt, 3.890 at slow and 3.664 at fast |

Attempt 1 keeps the gain, so the preamps' offsets stay as they were, and its worst seed still read above the limit. The bleeds of attempts 2 and 3 raise the folder gain without a larger drop across the loads, which cuts the preamps' and latches' share by the square of the gain. Eight units a side halve the pairs' own share, but on the extracted core their wiring took eap and ean from 89 to 156 fF, the folder slowed by a third, and the sine at 1906.25 MHz missed 3.5 bits at slow. With four units a side and the doubled gain the folder keeps its speed, and the pairs' offsets are what is left of the INL. The 0.8 mA tails cost 14 mW at tt (268.5 mW against 254.5 mW on the schematic of attempt 3, the same currents).

The first runs of the bleed designs failed to start at fast from most start temperatures, always with "trouble with xbias.xqcq". That device is the follower of `vcasq` in efold_bias, and at Nx=1 the kit gives it 11 kK/W of thermal resistance. With it replaced by an ideal source, or with its self-heating off, the same operating points converged (scratch copies of one run folder, ngspice by hand). At Nx=4 (3.3 kK/W) one seed of 20 at fast still failed from every start, and at Nx=10 (1.4 kK/W) that seed converged in one direct operating point. It is now Nx=10, which raises `vcasq` by about 60 mV, and the dnl deck then converges as it stands for all 20 seeds at every corner.

## Fix

- Every folder pair keeps four Nx=1 units a side, on a 0.8 mA tail of four units, each drawn as one 20 um finger so that the extraction holds no more MOS devices than before.
- A bleed resistor of 1.2 mA runs from VCC into each folder cascode emitter, so the loads carry 0.4 to 1.2 mA and keep their 380 ohm, and the folder gain doubles.
- `vcasq`'s follower is Nx=10.
- The drawn folder follows (Layout of the core, section efold_fold).
- The dnl bench scales its search windows with the full scale, starts at its first input and runs a DC deck as it stands first, and tempstart.py tries the next start when a run fails.
- The model's fit of the fine channels' lag takes latch instants where the preamp output is below 0.9 of its largest (0.7 before), since the doubled gain leaves only 4 or 5 of 24 below 0.7.

On the extracted core the 20 seeds then read DNL 0.1543 and INL 0.2039 LSB at tt, 0.1412 and 0.1869 LSB at slow and 0.1871 and 0.2399 LSB at fast (signoff sim of the dnl bench, 2026-12-21). The datasheet gives the figures of the CI run.
