* efold_and: two-level CML AND, y = a b
.subckt efold_and ap an bp bn yp yn nb vcc vss

* loads, 750 ohm for 300 mV at 0.4 mA
xrp vcc yp vss rppd w=1u l=2.65u
xrn vcc yn vss rppd w=1u l=2.65u

* upper pair, a at L0, Nx=1 for the least input load
xqap yn ap ea vss npn13G2 Nx=1
xqan yp an ea vss npn13G2 Nx=1

* lower pair, b at L1, Nx=1 for the least follower load
xqbp ea bp es vss npn13G2 Nx=1
xqbn eb bn es vss npn13G2 Nx=1

* Cascode the b = 0 branch from vcc. Wired straight to yp, its Vce would be
* close to two Vbe minus the swing, over 1.5 V when cold.
xqk yp vcc eb vss npn13G2 Nx=1

* Bleed 14 uA from each idle branch. The npn13G2 self-heating network
* stalls the solver when a device carries no current at all. A 160k rhigh
* resistor to VSS carries it: the bleed needs no accuracy (9 to 21 uA over the
* corners), and an nMOS sink here cost the simulator several times as much.
xrba ea vss vss rhigh w=0.5u l=49u
xrbb eb vss vss rhigh w=0.5u l=49u

* 0.4 mA tail
xms es nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=4 as=1.5p ad=1.5p ps=11.2u pd=11.2u
.ends efold_and
