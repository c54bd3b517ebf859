* efold_interp: 2x resistive interpolation ring between folders A and B
.subckt efold_interp ap an bp bn f0p f0n f1p f1n f2p f2n f3p f3n vss

* ring, 600 ohm a half-segment
xr0 ap f2p vss rppd w=2u l=4.35u
xr1 f2p bp vss rppd w=2u l=4.35u
xr2 bp f0n vss rppd w=2u l=4.35u
xr3 f0n an vss rppd w=2u l=4.35u
xr4 an f2n vss rppd w=2u l=4.35u
xr5 f2n bn vss rppd w=2u l=4.35u
xr6 bn f0p vss rppd w=2u l=4.35u
xr7 f0p ap vss rppd w=2u l=4.35u

* Taps f1 and f3 are the folder outputs. The cell needs an element between two
* of its own ports, so a 10 ohm strap stands in for the wire.
xsa1 ap f1p vss rppd w=20u l=0.5u
xsa2 an f1n vss rppd w=20u l=0.5u
xsb1 bp f3p vss rppd w=20u l=0.5u
xsb2 bn f3n vss rppd w=20u l=0.5u
.ends efold_interp
