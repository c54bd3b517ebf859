# DNL measurement under mismatch

## What was seen

In a three-seed run of the dnl bench at typical (schematic, signoff sim of 2026-12-20), the post script failed on one seed: it found no rising crossing of T0 near -350 mV. The crossings were all there, but every one of them sat about 37 mV above its ideal level.

## Cause

The post script looked for each transition level within 0.6 LSB (30 mV) of its ideal value. Mismatch in the T/H moves every level by the same input offset, which reached 37 mV in that seed, so the windows missed the levels even though DNL and INL, taken against the endpoint line, do not depend on that offset.

## Fix

The script now reads the offset from the falling T3 crossing nearest 0 V and centers each window on the ideal level moved by it. A test moves every level by +40 mV and by -40 mV and checks that DNL and INL stay at zero. The sweep was also widened from +-420 mV to +-480 mV so that shifted outer levels stay inside it. All 20 seeds now give figures.
