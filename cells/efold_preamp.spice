* efold_preamp: fine preamplifier, resistively loaded pair
.subckt efold_preamp inp inn outp outn nb vcc vss

* input pair, eight Nx=1 units a side for eight mismatch draws
xqp1 outn inp tail vss npn13G2 Nx=1
xqp2 outn inp tail vss npn13G2 Nx=1
xqp3 outn inp tail vss npn13G2 Nx=1
xqp4 outn inp tail vss npn13G2 Nx=1
xqp5 outn inp tail vss npn13G2 Nx=1
xqp6 outn inp tail vss npn13G2 Nx=1
xqp7 outn inp tail vss npn13G2 Nx=1
xqp8 outn inp tail vss npn13G2 Nx=1
xqn1 outp inn tail vss npn13G2 Nx=1
xqn2 outp inn tail vss npn13G2 Nx=1
xqn3 outp inn tail vss npn13G2 Nx=1
xqn4 outp inn tail vss npn13G2 Nx=1
xqn5 outp inn tail vss npn13G2 Nx=1
xqn6 outp inn tail vss npn13G2 Nx=1
xqn7 outp inn tail vss npn13G2 Nx=1
xqn8 outp inn tail vss npn13G2 Nx=1

* Miller neutralization: each input also sees the output that moves with it,
* through a cap equal to the eight units' base-collector capacitance, so the
* input carries about 2 Cbc instead of (1 + gain) Cbc.
xcnp inp outp cap_cmim w=2.6u l=2.6u
xcnn inn outn cap_cmim w=2.6u l=2.6u

* 0.5 mA tail
xmt tail nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* 465 ohm loads for a gain of 4.5
xrlp vcc outp vss rppd w=2u l=3.3u
xrln vcc outn vss rppd w=2u l=3.3u
.ends efold_preamp
