* efold_coarse: offset generator and the four coarse comparators
.subckt efold_coarse inp inn cp cn dp dn gp gn hp hn cmp cmn nb nbq vcasf vcasq vcc vss

* offset generator, followers and ladders
xqfp vcc inp lp1 vss npn13G2 Nx=1
xqfn vcc inn ln1 vss npn13G2 Nx=1
* 93.75 ohm at 0.8 mA is 75 mV, two taps of 37.5 mV (50 mV at the input)
xrp13 lp1 lp3 vss rppd w=4u l=1.1u
xrp35 lp3 lp5 vss rppd w=4u l=1.1u
xrp57 lp5 lp7 vss rppd w=4u l=1.1u
xrn13 ln1 ln3 vss rppd w=4u l=1.1u
xrn35 ln3 ln5 vss rppd w=4u l=1.1u
xrn57 ln5 ln7 vss rppd w=4u l=1.1u

* ladder sinks on the quiet line under cascodes held at AC, as in the fine ladders
* Nx=2 for 0.8 mA
xqclp lp7 vcasq slp vss npn13G2 Nx=2
xqcln ln7 vcasq sln vss npn13G2 Nx=2
xmlp slp nbq vss vss sg13_hv_nmos w=10u l=1u ng=2 m=8 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xmln sln nbq vss vss sg13_hv_nmos w=10u l=1u ng=2 m=8 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* g at +300 mV: P tap 7 against N tap 1
xqg1 kg1 lp7 eg vss npn13G2 Nx=1
xqg2 kg2 ln1 eg vss npn13G2 Nx=1
xmg eg nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xqg3 ag1 vcasf kg1 vss npn13G2 Nx=1
xqg4 ag2 vcasf kg2 vss npn13G2 Nx=1
* 450 ohm x 0.5 mA, gain near 4 and 225 mV fully steered
xrg1 vcc ag1 vss rppd w=2u l=3.2u
xrg2 vcc ag2 vss rppd w=2u l=3.2u
xlg1 ag2 ag1 cmp cmn mg1 mg2 nb vcc vss efold_latch
xlg2 mg1 mg2 cmn cmp gp gn nb vcc vss efold_latch

* c at +100 mV: P tap 5 against N tap 3
xqc1 kc1 lp5 ec vss npn13G2 Nx=1
xqc2 kc2 ln3 ec vss npn13G2 Nx=1
xmc ec nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xqc3 ac1 vcasf kc1 vss npn13G2 Nx=1
xqc4 ac2 vcasf kc2 vss npn13G2 Nx=1
xrc1 vcc ac1 vss rppd w=2u l=3.2u
xrc2 vcc ac2 vss rppd w=2u l=3.2u
xlc1 ac2 ac1 cmp cmn mc1 mc2 nb vcc vss efold_latch
xlc2 mc1 mc2 cmn cmp cp cn nb vcc vss efold_latch

* d at -100 mV: P tap 3 against N tap 5
xqd1 kd1 lp3 ed vss npn13G2 Nx=1
xqd2 kd2 ln5 ed vss npn13G2 Nx=1
xmd ed nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xqd3 ad1 vcasf kd1 vss npn13G2 Nx=1
xqd4 ad2 vcasf kd2 vss npn13G2 Nx=1
xrd1 vcc ad1 vss rppd w=2u l=3.2u
xrd2 vcc ad2 vss rppd w=2u l=3.2u
xld1 ad2 ad1 cmp cmn md1 md2 nb vcc vss efold_latch
xld2 md1 md2 cmn cmp dp dn nb vcc vss efold_latch

* h at -300 mV: P tap 1 against N tap 7
xqh1 kh1 lp1 eh vss npn13G2 Nx=1
xqh2 kh2 ln7 eh vss npn13G2 Nx=1
xmh eh nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xqh3 ah1 vcasf kh1 vss npn13G2 Nx=1
xqh4 ah2 vcasf kh2 vss npn13G2 Nx=1
xrh1 vcc ah1 vss rppd w=2u l=3.2u
xrh2 vcc ah2 vss rppd w=2u l=3.2u
xlh1 ah2 ah1 cmp cmn mh1 mh2 nb vcc vss efold_latch
xlh2 mh1 mh2 cmn cmp hp hn nb vcc vss efold_latch

* coarse preamps to their master latches in the latch row, 80 um at 0.1 fF/um
cwag1 ag1 vss 8f
cwag2 ag2 vss 8f
cwac1 ac1 vss 8f
cwac2 ac2 vss 8f
cwad1 ad1 vss 8f
cwad2 ad2 vss 8f
cwah1 ah1 vss 8f
cwah2 ah2 vss 8f
.ends efold_coarse
