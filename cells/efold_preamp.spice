* efold_preamp: fine preamplifier, resistively loaded pair
.subckt efold_preamp inp inn outp outn nb vcc vss

* input pair, four Nx=1 units a side for four mismatch draws
xqp1 outn inp tail vss npn13G2 Nx=1
xqp2 outn inp tail vss npn13G2 Nx=1
xqp3 outn inp tail vss npn13G2 Nx=1
xqp4 outn inp tail vss npn13G2 Nx=1
xqn1 outp inn tail vss npn13G2 Nx=1
xqn2 outp inn tail vss npn13G2 Nx=1
xqn3 outp inn tail vss npn13G2 Nx=1
xqn4 outp inn tail vss npn13G2 Nx=1

* 0.5 mA tail
xmt tail nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* 465 ohm loads for a gain of 4.5
xrlp vcc outp vss rppd w=2u l=3.3u
xrln vcc outn vss rppd w=2u l=3.3u
.ends efold_preamp
