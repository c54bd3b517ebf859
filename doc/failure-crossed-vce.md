# T/H pull-down cascode over 1.5 V at a crossed corner

## What was seen

The ramp at the crossed corner slow_cold_high (ss devices, wcs HBT and passives, 3.6 V, -20 C) read vce_max_v = 1.5007 V, over the specification's 1.5 V (signoff sim of benches/crossed/crossed.toml, extracted core, 2026-12-20). The same crossing had read 1.480 V before the ladders went to 4 mA. The maximum sat on the pull-down cascodes xqchp and xqchn of efold_th, about 20 ps after the hold edge that follows a +-800 mV input.

## Cause

The cascode's collector is the follower base, which sits at VCC on the side whose input transistor is cut off. Its base was vcas at VCC - 0.6 V, so at the hold edge, when the cascode takes the whole 2 mA of the pull-down before the follower base has moved, its Vce is 0.6 V plus its own Vbe at 2 mA. Cold and slow, that Vbe is about 0.9 V.

## Fix

vcas moved up to VCC - 0.5 V (500 uA through 1.0k in efold_bias, the same as vcasf). It feeds only these two cascodes. The lowest Vce of the cascode, in hold with the input fully steered to its side at fast and 85 C, falls by the same 0.1 V to about 0.34 V on the +-800 mV steps and about 0.5 V within full scale, by hand from the resistor drops.

| Run | Before | After |
|---|---|---|
| ramp, slow_cold_high, -20 C | 1.5007 V (xqchn) | 1.4624 V |
| ramp, fast_wcs_passives, -20 C | 1.4792 V (xqchn) | 1.4473 V |
| ramp, fast, -20 C | 1.4779 V (xqchp) | 1.4621 V |
| ramp, slow, 85 C | 1.3870 V | 1.3496 V |

The codes, reversals, OTR counts and pin times of these runs did not change. The "before" runs of the signoff corners are from the CI run in a clean clone of d7c3079, the "after" runs are signoff sim runs of the same day. The highest Vce now sits on the T/H followers and the coarse follower xqfn, about 38 mV under the limit, so the 50 mV aim stays open on the pending list (own:vce_margin).
