# Crossed corners

The signoff corners pair slow devices with 3.0 V, -20 C and wcs passives, and fast devices with 3.6 V, 85 C and bcs passives. The specification allows every supply from 3.0 to 3.6 V and every temperature from -20 to 85 C at any process, so we also run the converter's blocks at four crossings. They live in their own configuration, benches/crossed/crossed.toml, which includes the signoff configuration and adds only corners, so every bench and limit is the same. It is kept out of signoff/, so CI does not run it. `make crossed` runs it.

| Crossing | MOS | HBT | rppd, cap_cmim | VCC | Temperature | What it stresses |
|---|---|---|---|---|---|---|
| slow_cold_high | ss | wcs | wcs | 3.6 V | -20 C | slow devices with the largest voltage across the nMOS sinks |
| fast_hot_low | ff | bcs | bcs | 3.0 V | 85 C | fast devices with the least headroom |
| fast_wcs_passives | ff | bcs | wcs | 3.6 V | -20 C | fast devices give the highest HBT Vce at 3.6 V and -20 C, and wcs passives slow every RC node |
| slow_bcs_passives | ss | wcs | bcs | 3.0 V | -20 C | bcs rppd raises IREF (1.2 V over the rppd reference) and every sink current, which slow sinks carry with the least drain headroom |

These runs were made on the schematic with 2 mA ladders, before the ladders went to 4 mA and before the core was drawn, and were not repeated since. Rows that set their own temperatures keep them, so bw runs at -20 and 85 C and droop at 85 C at every crossing. The dnl bench runs once without mismatch (`--samples 0`).

## Block benches

Schematic, `signoff sim benches/crossed/crossed.toml` runs on 2026-12-20, of the benches and corners that `make crossed` runs, with th_step through the temperature start. The last column gives the same figure over the three signoff corners (tt, slow, fast), from `signoff sim signoff/errfreefold.toml` runs of the same day, where we ran them.

| Block | Bench and figure | slow_cold_high | fast_hot_low | fast_wcs_passives | slow_bcs_passives | tt, slow, fast | Result |
|---|---|---|---|---|---|---|---|
| efold_th | th_step settle_tau_ps | 7.54 | 3.97 | 8.90 | 4.19 | 5.68, 8.21, 3.64 | works |
| efold_th | th_step settle_error_lsb | 0.0066 | 0.0044 | 0.0083 | 0.0066 | 0.0060, 0.0061, 0.0039 | works |
| folders, ring, preamps | fold_step tau_fold, tau_ring, tau_preamp (ps) | 57.4, 70.5, 16.3 | 40.7, 49.1, 12.7 | 45.5, 56.6, 14.7 | 49.4, 60.4, 13.9 | tt 48.5, 59.3, 14.4; slow 57.8, 70.9, 16.3; fast 40.2, 48.9, 12.7 | works |
| folders, ring, preamps | fine_dc crossings | 17 | 17 | 17 | 17 | 17 | works |
| folders, ring, preamps | fine_dc threshold_error_lsb | 0.039 | 0.052 | 0.112 | 0.049 | 0.038, 0.245, 0.229 | works |
| front end | bw f3db_ghz at -20 C, 85 C (at least 3) | 12.5, 11.2 | 20.1, 17.8 | 16.1, no figure | 15.4, 14.0 | | met where it ran, listed |
| front end | droop droop_lsb at 85 C (at most 0.25) | 0.018 | 0.023 | 0.024 | 0.020 | | met |
| front end | dnl dnl_max_lsb, inl_max_lsb, no mismatch | 0.018, 0.029 | 0.018, 0.024 | 0.020, 0.030 | 0.022, 0.032 | | met |
| front end | dnl lsb_mv | 49.7 | 52.1 | 48.7 | 50.5 | | |
| efold_enc | logic errors, slack_ps | 0, 175.0 | 0, 185.8 | 0, 187.2 | 0, 181.3 | | met |

Every block works at every crossing and meets every row that its bench carries, except that the bw bench at fast_wcs_passives and 85 C has no figure. Its operating point fails at every start temperature. The same crossing at -20 C reads 16.1 GHz, and the droop bench at 85 C, which starts a transient from the temperature sweep itself, runs. The failure is listed on the pending list (own:crossed_bw_op), and the note on the operating point in doc/ gives what was tried.

The largest threshold error of fine_dc over the crossings (0.112 LSB at fast_wcs_passives) is below the 0.23 to 0.25 LSB that the same bench reads at the slow and fast signoff corners. Its folder stand-in sits at a fixed common mode, so these figures compare corners with each other and do not predict the converter's INL.

## Whole converter

The ramp bench (4 GS/s ramp over +-480 mV, then steps to +-800 mV) ran at the two crossings at 3.6 V and -20 C, where the HBT Vce is highest. Schematic, `signoff sim benches/crossed/crossed.toml ramp` on 2026-12-20.

| Crossing | Missing codes | Reversals | Largest error | vce_max_v | otr_errors | pin_setup_ps | pin_hold_ps | Result |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high, -20 C | 0 | 0 | 1 LSB | 1.480 | 0 | 74.5 | 175.1 | met, 20 mV under the Vce limit |
| fast_wcs_passives, -20 C | 0 | 0 | 1 LSB | 1.460 | 2 | 79.7 | 169.9 | met |

The highest Vce of either run is on the hold-switch cascodes of efold_th (xqchp, xqchn) during the +-800 mV steps. At slow_cold_high it comes within 20 mV of the specification's 1.5 V, short of the 50 mV that the design aims for, and this is listed on the pending list (own:vce_margin) with the signoff corners' figures. The two OTR errors at fast_wcs_passives come from the full-scale drift that moves the OTR threshold at the signoff corners too, which is listed with the otr row (see the note on the OTR threshold).

## CPU time

The block benches of one crossing take between 2 s (bw) and 160 s (droop) of CPU each, with a temperature start of 3 to 60 s. Where every start at the usual shunt fails (fast_wcs_passives), the start takes 90 to 160 s. Each ramp took 416 to 459 s of CPU, with a start of 36 to 74 s.
