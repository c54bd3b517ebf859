# Shorted ports in the first efold_interp

The first extraction of efold_interp reported bp shorted to bn, f0p, f1n, f2p, f3p and f3n. The taps of the two turn straps (ap and an) had been drawn with their strap edge and their centre exchanged in the call that draws a tap, so their Metal2 and Metal3 ran across the middle of the ring and over the ports of the column taps. The picture from layout/plot.py showed it at once.

With the arguments in order, the turn taps leave the ring straight up and down, and extraction and LVS matched. A picture of every new cell is worth making before the first extraction.
