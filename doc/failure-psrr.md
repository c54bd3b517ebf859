# Supply rejection of the front end

## What was seen

The psrr bench read 20.9 dB at typical without mismatch (schematic, signoff sim of 2026-12-20), against the specification's 34 dB. These first figures were taken while the bias line still sagged (see the note on the bias line); the analysis below is from that state. The worst thresholds are the outer ones (T0 at -350 mV and T2 at +350 mV, 20.9 dB; T1 at +-300 mV, 22.6 dB), while T3 at 0 mV shows no coupling at all. The error therefore scales with the distance of the threshold from the center, like a gain that moves with VCC.

## What was measured

At -350 mV (T0) the bench's own operating point was probed at 100 MHz and at DC, in ngspice runs of the schematic made by hand from that run's deck. Input-referred, per volt on VCC:

| Node | at 100 MHz | at DC |
|---|---|---|
| T/H output | 27 mV | 5 mV |
| folder A output | 49 mV | |
| folder B output | 132 mV | 20 mV |
| preamp output (T0) | 90 mV | |

Most of the coupling is capacitive, not the output conductance of the sinks. Every nMOS sink below the folders and the ladders has its drain at a node that follows VCC (the T/H output common mode follows VCC with a gain of 0.9), so its drain capacitance injects a current that follows the supply. In the ladders this moves the 2 mA ladder current and with it every tap spacing. Holding the base of the ladder sink cascodes at a fixed voltage to ground, as an experiment with an ideal source, lowered the coupling at the preamp output from 0.248 to 0.178, about 3 dB.

## Status

Not fixed. The T/H output alone still couples 24 mV/V input-referred at 100 MHz, which is 32 dB, so both the T/H and the folders need work. With the bias line corrected, the 20 seeds read 15.8 to 19.9 dB. This row stays on the pending list with its figure.
