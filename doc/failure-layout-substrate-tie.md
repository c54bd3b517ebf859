# Untied substrate in the first efold_preamp

## What was seen

The first `signoff extract` of efold_preamp failed with 9 nets in the layout against 8 in the schematic. The port vss lacked the substrate terminals of the npn13G2 units and the body of the sinks, which Magic had put on a net of their own, untied_substrate.

## Cause

The four ptap1 ties under the sinks were drawn, but the Metal1 that should join each tie to the vss bar stopped 0.03 um short of the tie's own Metal1. The substrate therefore had no path to the vss port, although every source and every tie was in place.

## Fix

The joining Metal1 now overlaps the tie's Metal1 by 0.37 um. Extraction and LVS then matched on the first try. Every drawn cell needs at least one ptap1 wired to vss, because the kit's devices take their fourth terminal from the substrate (efold_interp has one for the bulk of its rppd).
