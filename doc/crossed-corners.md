# Crossed corners

The signoff corners pair slow devices with 3.0 V, -20 C and wcs passives, and fast devices with 3.6 V, 85 C and bcs passives. The specification allows every supply from 3.0 to 3.6 V and every temperature from -20 to 85 C at any process, so we also run the converter's blocks at four crossings. They live in their own configuration, benches/crossed/crossed.toml, which includes the signoff configuration and adds only corners, so every bench and limit is the same. It is kept out of signoff/, so CI does not run it. `make crossed` runs it.

| Crossing | MOS | HBT | rppd, cap_cmim | VCC | Temperature | What it stresses |
|---|---|---|---|---|---|---|
| slow_cold_high | ss | wcs | wcs | 3.6 V | -20 C | slow devices with the largest voltage across the nMOS sinks |
| fast_hot_low | ff | bcs | bcs | 3.0 V | 85 C | fast devices with the least headroom |
| fast_wcs_passives | ff | bcs | wcs | 3.6 V | -20 C | fast devices give the highest HBT Vce at 3.6 V and -20 C, and wcs passives slow every RC node |
| slow_bcs_passives | ss | wcs | bcs | 3.0 V | -20 C | bcs rppd raises IREF (1.2 V over the rppd reference) and every sink current, which slow sinks carry with the least drain headroom |

The runs below are of the design as it now stands, with the extraction of the drawn core (efold_fold, efold_interp, efold_preamp) and every other block from its schematic, 2026-12-20. Rows that set their own temperatures keep them, so bw runs at -20 and 85 C and droop at 85 C at every crossing. The dnl bench runs once without mismatch (`--samples 0`).

## Block benches

`signoff sim benches/crossed/crossed.toml` runs of the benches and crossings that `make crossed` runs. th_step and droop were run again after vcas moved to VCC - 0.5 V (see the note on the T/H pull-down cascode at a crossed corner), and their figures are from that run. The last column gives the same figure at the three signoff corners (tt, slow, fast), from `signoff sim signoff/errfreefold.toml` runs of the same day for th_step, fold_step and fine_dc, and from the CI run in a clean clone of 513dae9 for bw, droop and logic.

| Block | Bench and figure | slow_cold_high | fast_hot_low | fast_wcs_passives | slow_bcs_passives | tt, slow, fast | Result |
|---|---|---|---|---|---|---|---|
| efold_th | th_step settle_tau_ps | 6.23 | 4.53 | 7.62 | 3.91 | 5.43, 6.79, 4.21 | works |
| efold_th | th_step settle_error_lsb | 0.0157 | 0.0060 | 0.0050 | 0.0155 | 0.0144, 0.0179, 0.0063 | works |
| folders, ring, preamps | fold_step tau_fold, tau_ring, tau_preamp (ps) | 76.6, 97.9, 50.2 | 59.0, 76.7, 32.1 | 61.4, 81.6, 39.7 | 67.6, 87.9, 36.9 | tt 67.1, 87.5, 39.5; slow 77.0, 98.5, 50.7; fast 58.4, 76.3, 32.0 | works |
| folders, ring, preamps | fine_dc crossings | 17 | 17 | 17 | 17 | slow 17 | works |
| folders, ring, preamps | fine_dc threshold_error_lsb | 0.025 | 0.068 | 0.101 | 0.031 | slow 0.272 | works |
| front end | bw f3db_ghz at -20 C, 85 C (at least 3) | 13.2, 11.6 | 19.7, 17.3 | 15.9, no figure | 16.2, 14.4 | slow 13.1, 11.5 | met where it ran, listed |
| front end | droop droop_lsb at 85 C (at most 0.25) | 0.012 | 0.013 | 0.011 | 0.015 | 0.013, 0.012, 0.009 | met |
| front end | dnl dnl_max_lsb, inl_max_lsb, no mismatch | 0.019, 0.030 | 0.019, 0.026 | 0.020, 0.031 | 0.024, 0.036 | | met |
| front end | dnl lsb_mv | 49.4 | 52.0 | 48.4 | 50.4 | | |
| efold_enc | logic errors, slack_ps | 0, 174.1 | 0, 185.2 | 0, 186.4 | 0, 180.7 | 0 at each, slack 180.0, 172.9, 186.0 | met |

Every block works at every crossing and meets every row that its bench carries, except that the bw bench at fast_wcs_passives and 85 C has no figure. Its operating point fails at every start temperature on both shunt ladders. The same crossing at -20 C reads 15.9 GHz, and the droop bench at 85 C, which starts a transient from the temperature sweep itself, runs. The failure is listed on the pending list (own:crossed_bw_op), and the note on the operating point in doc/ gives what was tried.

fine_dc is a plain deck without a temperature start, and on the extracted core its operating point fails at tt and at fast, so only slow stands in the last column. No row uses it. Its folder stand-in sits at a fixed common mode, so its threshold errors compare corners with each other and do not predict the converter's INL.

## Whole converter

The ramp bench (4 GS/s ramp over +-480 mV, then steps to +-800 mV) ran at the two crossings at 3.6 V and -20 C, where the HBT Vce is highest (`signoff sim benches/crossed/crossed.toml ramp`).

| Crossing | Missing codes | Reversals | Largest error | vce_max_v | otr_errors | pin_setup_ps | pin_hold_ps | Result |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high, -20 C, vcas at VCC - 0.6 V | 0 | 0 | 1 LSB | 1.5007 | 1 | 74.3 | 175.0 | missed the Vce limit, mended |
| slow_cold_high, -20 C | 0 | 0 | 1 LSB | 1.4624 | 1 | 74.3 | 175.1 | met |
| fast_wcs_passives, -20 C | 0 | 0 | 1 LSB | 1.4473 | 2 | 79.7 | 169.9 | met |

With vcas at VCC - 0.6 V the pull-down cascodes of efold_th reached 1.5007 V at slow_cold_high, over the specification's 1.5 V. vcas now sits at VCC - 0.5 V, and the note on the T/H pull-down cascode at a crossed corner gives the cause and the figures at the signoff corners. The highest Vce is now on the T/H followers (slow_cold_high) and the coarse follower xqfn (fast_wcs_passives), 38 to 53 mV under the limit. The 50 mV aim is missed at slow_cold_high and stays on the pending list (own:vce_margin). The OTR errors come from the full-scale drift that moves the OTR threshold at the signoff corners too, which is listed with the otr row (see the note on the OTR threshold).

## CPU time

The block benches of one crossing take between 2 s (bw) and 130 s (droop) of CPU each, with a temperature start of 3 to 76 s. Where every start at the usual shunt fails (bw at fast_wcs_passives and 85 C), the start runs through both shunt ladders and fails. Each ramp took 304 to 400 s of CPU, with a start of 56 to 240 s.
