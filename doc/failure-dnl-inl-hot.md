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
| kept | folder pairs of four units a side on 0.8 mA tails with 1.2 mA bleeds, folder gain twice | 0.2867 LSB, extracted (0.2335 at tt, 0.1988 at slow), CI run | extracted: folder 68.4 ps, ENOB at 1906.25 MHz 3.880 bits at tt, 3.837 at slow and 3.670 at fast, CI run |

Attempt 1 keeps the gain, so the preamps' offsets stay as they were, and its worst seed still read above the limit. The bleeds of attempts 2 and 3 raise the folder gain without a larger drop across the loads, which cuts the preamps' and latches' share by the square of the gain. Eight units a side halve the pairs' own share, but on the extracted core their wiring took eap and ean from 89 to 156 fF, the folder slowed by a third, and the sine at 1906.25 MHz missed 3.5 bits at slow. With four units a side and the doubled gain the folder keeps its speed, and the pairs' offsets are what is left of the INL. The 0.8 mA tails cost 14 mW at tt (268.5 mW against 254.5 mW on the schematic of attempt 3, the same currents).

The first runs of the bleed designs failed to start at fast from most start temperatures, always with "trouble with xbias.xqcq". That device is the follower of `vcasq` in efold_bias, and at Nx=1 the kit gives it 11 kK/W of thermal resistance. With it replaced by an ideal source, or with its self-heating off, the same operating points converged (scratch copies of one run folder, ngspice by hand). At Nx=4 (3.3 kK/W) one seed of 20 at fast still failed from every start, and at Nx=10 (1.4 kK/W) that seed converged in one direct operating point. It is now Nx=10, and the dnl deck then converges as it stands for all 20 seeds at every corner. Its Vbe is 60 mV under that of Nx=1, which raised the ladder sinks' drains and full scale, and fold_crossings read 2.04 mV at tt against 2 mV (CI run in a clean clone of b4ea6ad). 300 ohm in its emitter takes the 60 mV back, and fold_crossings reads 1.23 mV at tt.

## Fix

- Every folder pair keeps four Nx=1 units a side, on a 0.8 mA tail of four units, each drawn as one 20 um finger so that the extraction holds no more MOS devices than before.
- A bleed resistor of 1.2 mA runs from VCC into each folder cascode emitter, so the loads carry 0.4 to 1.2 mA and keep their 380 ohm, and the folder gain doubles.
- `vcasq`'s follower is Nx=10, with 300 ohm in its emitter.
- The drawn folder follows (Layout of the core, section efold_fold).
- The dnl bench scales its search windows with the full scale, starts at its first input and runs a DC deck as it stands first, and tempstart.py tries the next start when a run fails.
- The model's fit of the fine channels' lag takes latch instants where the preamp output is below 0.9 of its largest (0.7 before), since the doubled gain leaves only 4 or 5 of 24 below 0.7.

The CI run in a clean clone of 1180ad5 (2026-12-21, extracted core) reads DNL 0.1257 and INL 0.2335 LSB at tt, 0.1162 and 0.1988 LSB at slow and 0.1546 and 0.2867 LSB at fast, all 20 seeds at every corner. The worst INL at every corner is seed 20. The same circuit before the 300 ohm was added read 0.2399 LSB at fast, because one more rppd in efold_bias shifts every later mismatch draw, so the worst of 20 seeds moves by a few hundredths of an LSB with any change to the netlist. Over every level and seed, the rms INL at fast is 0.083 LSB against 0.108 LSB before the change, and with mismatch in the folder pairs alone 0.069 LSB (schematic, 20 seeds), so the folder pairs now carry about 70 % of what is left.

## The model at 1.9 GHz

With the folder gain doubled, the model reads the sine at 1906.25 MHz lower than the transistor converter: 3.769 against 3.880 bits at tt (CI run in a clean clone of 1180ad5), 3.658 against 3.837 at slow and 3.705 against 3.670 at fast (agree runs on the same commit). The project's row holds the gap at tt to 0.1 bit, so it stands on the pending list. The ring taps still follow the fit's delay and pole within 4 to 9 mV at the latch instants, but the transistors decide better than those taps say, most visibly on full-scale steps near +-360 mV, where the model gives code 1 or 14 and the transistors 0 or 15. We refitted the model on the saved run folders of the agree runs of commit f8329c6 at slow and fast, where the model read 0.279 bit below and 0.062 above the transistors, and of the CI run at tt, with the fine channels fitted in four other ways. The figures are model minus transistors at 1906.25 MHz.

| Fit of the fine channels | tt | slow | fast |
|---|---|---|---|
| as kept: latch instants below 0.9 of the preamp's largest output | -0.110 | -0.279 | +0.062 |
| latch instants below 0.8, 0.85 or 0.95 | not run | -0.263 to -0.306 | +0.047 to +0.062 |
| three or five instants from 20 ps before each latch to 5 ps after | -0.125 to -0.151 | -0.224 to -0.255 | +0.047 |
| error in preamp output volts over every latch instant | -0.136 | -0.279 | +0.047 |
| a pole on the T/H output before the folding, instead of on the tap | -0.045 | -0.126 | -0.011 |
| poles before and after the folding | -0.134 | -0.173 | +0.062 |

The pole before the folding meets 0.1 bit at tt, but its fit leaves the taps 9 to 31 mV off (14 to 21 mV at tt) and puts every pole at the grid's smallest value, 5 ps, behind a delay of about 140 ps, so it describes no channel and is not kept. At 531.25 MHz every fit stays within 0.06 bit of the transistors. The model therefore understates the converter at 1.9 GHz at tt and slow, and its binding row at slow (3.622 bits with the aggressor) reads below the transistors' 3.837 bits at 1906.25 MHz there.
