# What changed from the GaAs design

errfreefold keeps the architecture of "A 4 GS/s 4 bit ADC with 3.8 GHz analog bandwidth in GaAs HBT technology" (sections 2 and 3): a switched-emitter-follower track-and-hold, two folders with 2x resistive interpolation, four fine comparators and a coarse quantizer whose gate e = (not a + c) d keeps the MSB in step with the fine code. Almost every circuit under that block diagram had to change, because the GaAs converter ran from -6 V on a process with NPN transistors only, and ours runs from one 3.3 V supply on npn13G2 with a 1.5 V limit on every collector-emitter voltage.

Figures of our design name the cell, note or run they come from and say whether it was the schematic or the extracted core (efold_fold, efold_interp and efold_preamp from their extraction, the other blocks from their schematics with wire loads). "CI run" below means the CI run of commit 7e028de on 2026-12-20, whose figures are those of the README. GaAs figures come from the reference alone, by section. Its text gives no circuit-level voltages, currents or swings, so where a row below has no GaAs figure, the reference does not give one.

| | GaAs reference | errfreefold |
|---|---|---|
| supply | single -6 V (Table 1) | 3.0 to 3.6 V, 3.3 V typical (specification) |
| devices | 1.4 um InGaP/GaAs HBT, NPN only (abstract, section 3.1) | npn13G2, sg13_hv_nmos sinks, rppd, cap_cmim (cells) |
| full scale | about +-450 mV differential (Table 1, section 6), F/I full scale about +-476 mV (section 3.2) | +-400 mV differential (specification) |
| LSB | about 59.5 mV (section 3.2) | 50 mV, 37.5 mV at the T/H output |
| hold capacitor | 400 fF (section 3.1) | 300 fF a side (efold_th) |
| droop | as low as 25 mV/ns (section 3.1) | 0.0134 LSB over the hold phase at tt and 85 C (CI run, extracted) |
| bandwidth | 3.8 GHz, measured on the whole converter (Table 1) | 11.49 GHz in track mode at slow and 85 C (bw bench, extracted) |
| DNL, INL | within +-0.15 LSB, measured (Table 1) | 0.242 and 0.287 LSB at the worst of 20 mismatch seeds (CI run, extracted) |
| power | 1.98 W (Table 1) | 252.1 mW at tt (CI run, extracted) |
| over-range | no clamp or OTR in the text (section 3.3) | clamp to 0 or 15 and an OTR pin |

The bandwidths are not the same measurement. The reference estimates its analog bandwidth from the output codes of the chip (section 4), while the bw bench takes the small-signal gain from the pins to the T/H output.

## Headroom

With -6 V the reference had room for a pair of emitter followers ahead of its input pair (Q13 and Q14, section 3.1). At 3.0 V and -20 C a Vbe of npn13G2 is 0.92 V (0.86 V at 27 C and 0.80 V at 85 C, Blocks, ports and levels, section Levels), so three Vbe below VCC leave almost nothing for a tail. At 3.6 V the same stack must keep every Vce under 1.5 V. Each stack therefore had to fit both ends of the supply range:

- efold_th drives its degenerated input pair straight from the pins (input common mode VCC - 1.3 V), without the reference's input followers. The pairs sit under cascodes whose base is a local VCC - 0.35 V, because the shared `vcas` left them near 0.2 V Vce on +-800 mV inputs. Over every HBT of the T/H, a transient with +-800 mV inputs gave 0.34 to 1.47 V Vce at 3.0 V and -20 C and at 3.6 V and 85 C (note on the T/H switch pair Vce, schematic).
- The 4 mA input tail of the T/H has 0.58 V across it at 3.0 V and -20 C, with no room for a cascode (efold_th). The output pair's tail keeps about 0.38 V and its cascode about 0.34 V there.
- The SEF's hold switch needs a pull-down cascode on `vcas`, because the follower base sits near VCC in track, and the T/H clocks are shifted down by 0.3 V inside the block so that both switches keep 0.4 V Vce at 85 C (efold_th). With `vcas` at VCC - 0.6 V the pull-down cascodes reached 1.5007 V at a crossed corner (ss, wcs, 3.6 V, -20 C), so it moved to VCC - 0.5 V (note on the T/H pull-down cascode at a crossed corner).
- Any stage that feeds a follower drops at most 0.5 V fully steered (design review, case R4). The T/H buffer loads drop 0.23 V quiescent and 0.46 V with the whole 4 mA, and the folder loads of 380 ohm keep their 1.2 mA side within 0.46 V (efold_th, efold_fold). A folder side carries two or three 0.8 mA tails, so a bleed resistor from VCC into each cascode emitter takes 1.2 mA of that, which leaves the loads 0.4 to 1.2 mA.
- The folder pairs sit under shared cascodes whose base `vcasf` is VCC - 0.5 V (Blocks, ports and levels, section Bias). The reference ladders are driven by Nx=8 followers with no level shift, and the pair on taps p0 and n8 reaches 0.39 V Vce at +-480 mV and 0.27 V at +-800 mV (note on the slow reference ladders, DC sweep of the schematic with ideal T/H stand-ins).
- The ladder sinks' cascode base `vcasq` follows VCC at DC and is held at AC by an RC low-pass. A base at a fixed 1.8 V would run that cascode from 0.3 V Vce at 3.0 V to 1.5 V at 3.6 V (design review, case V2).

The ramp bench measures Vce on every npn13G2 during conversion. The highest reads 1.4621 V at fast and -20 C (CI run, extracted), which meets the specification's 1.5 V but not our own aim of 50 mV margin, so that aim stays on the pending list.

## Stack depth

Every CML gate and latch has two levels of series gating and no more. The upper pairs take their inputs at L0 (VCC to VCC - 0.45 V) and the lower pair or the clock pair one Vbe lower at L1 (Blocks, ports and levels, section Levels). A third level would need one more Vbe that the 3.0 V supply does not have. The reference's text does not say how deep its gates are.

So every function that would usually be one three-input gate is a chain of two-input gates, each output driving the upper pair of the next, and every signal that enters a lower pair (T3, T2, d, b1, hi and lo) is shifted to L1 by a follower in efold_enc. The MSB gate e = (not T3 + c) d is two AND gates in efold_enc, the first an AND of not c and T3 with its output swapped to give the OR. The clamp is two AND gates per bit, (bit and not lo) or hi. Even two levels are tight when cold: the b = 0 branch of efold_and is cascoded from VCC, because wired straight to the output its Vce would be close to two Vbe minus the swing, over 1.5 V at -20 C.

## Hold capacitor

The reference picked 400 fF as its compromise between droop and bandwidth, with a droop rate as low as 25 mV/ns (section 3.1). It does not say at which temperature. We use 300 fF a side (cap_cmim, 14 um x 14 um), sized to keep the droop under 0.02 LSB at 85 C (efold_th). The smaller capacitor buys bandwidth, as section 3.1 of the reference describes, and npn13G2 still holds the droop well inside its limit. Both sides of that trade-off have ample margin here. The droop bench reads 0.0134 LSB over the hold phase at tt, 0.0118 LSB at slow and 0.0089 LSB at fast, all at 85 C, against the specification's 0.25 LSB, and the track bandwidth reads 11.49 GHz at slow and 85 C against 3 GHz (CI run, extracted). A hold capacitor ten times too large is one of the planted faults, and the bandwidth row catches it.

The reference also cancels the hold-phase feed-through with two feed-forward capacitors, each made of four transistors the size of Q29 and Q30 of its SEF (section 3.1). efold_th has none yet. That cancellation is later work in the specification.

## Swings

CML logic swings 300 mV per side, high at VCC and low at VCC - 0.3 V, and the clocks from efold_clk swing the same at L1 (Blocks, ports and levels). The converter's own clock pins take 600 mV peak-to-peak differential at a common mode of VCC - 0.3 V. The T/H has a differential gain of 0.75, so one LSB is 37.5 mV at its output, and the preamps add a gain of 4 to 5 ahead of the latches. The reference gives its comparators' bandwidth (over 9 GHz) and delay (about 20 ps) in section 3.3, but no swing for its logic, clocks or folders.

## nMOS sinks in place of NPN current sources

The reference's process has NPN transistors only (section 3.1), so its tails are bipolar, although its text does not describe them. Every tail and sink of errfreefold is sg13_hv_nmos, mirrored from IREF in efold_bias. The unit is w=10u l=1u ng=2 at 100 uA, and a tail of N units is that device with m=N. The sinks take up the 0.6 V of supply range that no HBT stack can absorb under the 1.5 V limit.

They brought three problems of their own:

- Supply ripple. `nb` drove about 6,900 um of gate, most of it with drains that follow VCC, so Cgd put several percent of the ripple on every tail. The first cut read 15.8 dB of supply rejection against the specification's 34 dB (note on supply rejection, schematic). The sinks that set full scale and gain now hang on a filtered line `nbq`, with their drains held by npn13G2 cascodes, and the worst of 20 seeds reads 42.23 dB (CI run, extracted).
- Channel-length modulation. The ladder sinks' drains follow VCC through the cascode base `vcasq` (0.74, 1.13 and 1.55 V at slow, tt and fast), while the mirror's reference sits at its own gate voltage (1.09, 1.05 and 1.02 V). That puts -2.5 % and +2.0 % on the ladder current and moves full scale with the corner (note on the folder crossings at the corners, schematic).
- Simulation time. Each sg13_hv_nmos is a PSP instance, and a converter transient spends most of its time in them. The 14 uA bleeds of the logic are rhigh resistors for that reason, and the two 4 mA ladder sinks are one m=40 instance each in efold_lsink (note on the CI budget).

## Unit-instance matching

In the kit, npn13G2 mismatch is one draw for each instance whatever its Nx, about 2.6 mV of Vbe a device (note on T/H offset), so a single pair has about 3.7 mV of offset sigma and a larger device does not match better (design review, case R2). Only more instances help, so every matched device is built from separate unit instances: four Nx=1 units a side in each folder pair, eight a side in each fine preamp, and four a side in the T/H pairs, followers and loads, each unit with its own emitter resistor. The layout puts each pair's units in a common-centroid row, and the extraction keeps every folder unit as a device of its own, 88 devices of nx=1 (Layout of the core, section efold_fold).

With mismatch in the T/H alone, its worst offset over seeds 1 to 9 fell from 21.9 mV with single instances to 6.4 mV with units (note on T/H offset, schematic). With every mismatch, the 20 seeds of the dnl bench at tt, slow and fast read a T/H offset of -13.7 to +10.0 mV and a converter offset of -28.5 to +12.8 mV at the middle transition, with a worst DNL of 0.155 LSB and INL of 0.287 LSB, both at fast (CI run of commit 1180ad5, extracted). The folder pairs carry most of the INL, and a folder gain doubled by bleeds keeps the preamps' and latches' offsets small beside them (note on DNL and INL at the fast corner). The reference reports DNL and INL within +-0.15 LSB on its measured chip (Table 1) and says nothing of device matching.

## Folder A's balancing pair

Folder B has five pairs (at -400, -200, 0, +200 and +400 mV) and folder A four (at -300, -100, +100 and +300 mV). With an even number of pairs, the two outputs of A carry equal current far below -300 mV, so A would never cross zero there and codes would go missing (design review, case R3). One output of A (ap) therefore carries one more tail current. The first cut took it from a bare nMOS sink on the cascode emitter. That sink sat at about 1.9 V Vds against the tails' 1.1 V, ran 4 % above a tail and put T1's crossings at +-102.9 and +-297.4 mV. The current now comes from a pair with both collectors on ap and its bases on taps p4 and n4, whose tail sees the tails' own Vds, and T1's crossings sit within 0.3 mV of their places (note on folder A balancing current).

The balancing pair adds eight collectors to ap's side. A dummy of it on the other side, running on a 28 uA bleed, evens out the capacitance of the two cascode emitters, and a second 28 uA bleed in the balancing pair's tail keeps the two sides' currents equal. Without mismatch the dummy took the supply rejection from 46.95 to 52.4 dB (note on supply rejection). The reference says only that its two folded signals are 119 mV apart (section 3.2), so we cannot tell how it balanced its folders.

## Clamp and OTR

The reference's coarse quantizer has two comparators, c and d, for the MSB gate (section 3.3), and nothing for inputs beyond full scale. A folder wraps past its last crossing, so such an input would read as a wrong code. LiDAR returns often saturate, so efold_coarse carries two more comparators, h at -300 mV and g at +300 mV. With T3, they form hi = g (not T3) and lo = (not h) T3 in efold_enc. D is forced to 1111 on hi and 0000 on lo, and OTR = hi + lo. The OTR threshold is therefore T3's outer crossing, set by folder B's end pairs at +-400 mV.

The codes are right at every corner, but the flag is not. T3's outer crossings sit at +-407.9 mV at tt (extracted) and move with full scale to +-387.2 mV at slow and -20 C and +-431.6 mV at fast and 85 C (schematic). The ramp leaves only about 6 mV either side of 400 mV, so it reads 1 to 5 wrong flags a ramp (CI run, extracted), and that row is on the pending list (note on the OTR threshold).

## Full scale

The specification sets +-400 mV differential, 50 mV an LSB, where the reference had about +-450 mV at the input (Table 1) and about 59.5 mV a level in its folders (section 3.2). Full scale here is the ladder current times the ladder resistance, seen through the T/H gain of 0.75. The host supplies IREF as 1.2 V from its bandgap across 12 kOhm of rppd, each ladder runs 40 units of IREF (4 mA) through 9.375 ohm steps, so a tap step is 37.5 mV at the T/H output and 50 mV at the input. Since IREF follows the rppd corner, full scale follows resistor ratios to first order (design review, case R5). What is left moves it by -4 % to +6 % over corner and temperature: the dnl bench without mismatch reads an LSB of 50.40 mV at tt (extracted), 47.99 mV at slow and -20 C and 53.05 mV at fast and 85 C (schematic, note on the OTR threshold).

## Clocking

The reference latches its comparators at the positive edge of the sample clock, with a skew between the T/H and the comparators built into its clock tree (sections 3.3 and 3.4), and gives no figure for it. errfreefold builds the same kind of skew into efold_clk. Every comparator master, fine and coarse, latches 27 to 36 ps after the falling edge of CLKP ends the hold phase, through two RC-loaded stages ahead of the comparator tree, because the drawn folder and ring of SG13G2 are still settling at the end of hold while the next track value takes 45 ps or more to reach the preamps. On the extracted core this took the ENOB at 1906.25 MHz at slow from 3.021 to 3.757 bits (note on the comparator latch instant).
