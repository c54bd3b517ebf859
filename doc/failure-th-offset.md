# T/H offset

## What was seen

With the estimated wire loads in place, the input at which the T/H output crosses zero (`th_offset_mv` of the dnl bench) reached 32.4 mV over seeds 1 to 20, and the middle transition (`offset_mv`) 40.0 mV (schematic, dnl bench run by hand over those seeds on commit 2a9c13a). The specification sets no row on offset, but the datasheet states it and the aim is 0.5 LSB, 25 mV at the input.

## Cause

The first cut built each T/H pair side, each switched follower and each pair resistor as one instance. An npn13G2 instance is one mismatch draw whatever its Nx (about 2.6 mV of Vbe for each device), and an rppd instance is one draw too, about 0.6 % for the 4 um x 1.8 um emitter resistors. Followers and output pair sit behind the buffer's gain of 0.7, so their Vbe offsets count 1.4 times at the input.

## Fix

Every matched part of the T/H is four separate units a side: the input pair (Nx=2 units, the same current density as before), each with its own 544 Ohm emitter resistor, the buffer loads (four 460 Ohm units), the switched followers (Nx=1 units), the output pair (Nx=2 units, each with its own 700 Ohm emitter resistor) and the output loads (four 800 Ohm units). The gains, levels and currents are those of the first cut.

| Run (schematic, dnl bench at typical) | Worst `th_offset_mv` |
|---|---|
| seeds 1 to 9, mismatch in the T/H alone, single instances | 21.9 mV |
| seeds 1 to 9, mismatch in the T/H alone, unit instances | 6.4 mV |
| seeds 1 to 20, every mismatch, unit instances (signoff sim dnl at tt on commit 04db8b4) | see the results table of that run below |

The runs with mismatch in one block alone set `mm_ok=0` on every other instance of a copy of the cells; they were made by hand and are not part of the bench.

The T/H step settles faster with the units (settle error 0.0023 LSB against 0.0052 LSB, th_step bench at typical), and the track bandwidth at the slow corner rose from 10.6 GHz to 12.6 GHz at 85 C (bw bench), because the smaller followers and the split resistors carry less capacitance at the hold and output nodes.
