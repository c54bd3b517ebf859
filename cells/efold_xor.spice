* efold_xor: two-level CML XOR, y = a xor b
.subckt efold_xor ap an bp bn yp yn nb vcc vss

* loads, 750 ohm for 300 mV at 0.4 mA
xrp vcc yp vss rppd w=1u l=2.65u
xrn vcc yn vss rppd w=1u l=2.65u

* upper pair for b = 1, Nx=1 for the least input load
xq1p yp ap e1 vss npn13G2 Nx=1
xq1n yn an e1 vss npn13G2 Nx=1

* upper pair for b = 0
xq0p yn ap e0 vss npn13G2 Nx=1
xq0n yp an e0 vss npn13G2 Nx=1

* lower pair, b at L1, Nx=1 for the least follower load
xqbp e1 bp es vss npn13G2 Nx=1
xqbn e0 bn es vss npn13G2 Nx=1

* Bleed 14 uA from each idle upper pair. The npn13G2 self-heating network
* stalls the solver when a device carries no current at all. A 160k rhigh
* resistor to VSS carries it: the bleed needs no accuracy (9 to 21 uA over the
* corners), and an nMOS sink here cost the simulator several times as much.
xrb1 e1 vss vss rhigh w=0.5u l=49u
xrb0 e0 vss vss rhigh w=0.5u l=49u

* 0.4 mA tail
xms es nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=4 as=1.5p ad=1.5p ps=11.2u pd=11.2u
.ends efold_xor
