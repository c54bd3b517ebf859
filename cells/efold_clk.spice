* efold_clk: clock receiver and the three clock trees
.subckt efold_clk clkp clkn thp thn cmp cmn ofp ofn nb vcc vss

* receiver, inputs at VCC - 0.3 V
xqr1a ra clkp er vss npn13G2 Nx=2
* Nx=2 keeps 1 mA per side near peak ft
xqr1b rb clkn er vss npn13G2 Nx=2
xrr1a vcc rb vss rppd w=2u l=1.15u
* 150 ohm x 2 mA gives the 300 mV CML swing
xrr1b vcc ra vss rppd w=2u l=1.15u
xmr1 er nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=20 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* T/H driver
xqt1a tb rb et vss npn13G2 Nx=2
xqt1b ta ra et vss npn13G2 Nx=2
xrt1a vcc ta vss rppd w=2u l=1.15u
xrt1b vcc tb vss rppd w=2u l=1.15u
xmt1 et nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=20 as=1.5p ad=1.5p ps=11.2u pd=11.2u
* followers to L1, 2 mA each for about 100 fF of switch bases
xqt2a vcc ta thp vss npn13G2 Nx=2
xqt2b vcc tb thn vss npn13G2 Nx=2
xmt2a thp nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=20 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xmt2b thn nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=20 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* comparator latch delay
* The masters latch about 31 ps after the T/H returns to track (36 ps at slow, 27 ps at
* fast), because the fine channels of the drawn core are still settling at the end of hold
* and the next track value needs 45 ps or more to reach the preamps. Two RC-loaded stages
* set the delay, so it follows the corner as the front end does.
* 600 ohm and 0.5 mA for the 300 mV swing of the receiver
xqd1a d1b ra ed1 vss npn13G2 Nx=1
xqd1b d1a rb ed1 vss npn13G2 Nx=1
xrd1a vcc d1a vss rppd w=1u l=2.05u
xrd1b vcc d1b vss rppd w=1u l=2.05u
* about 25 fF each, for 15 ps a stage with the next stage's bases
xcd1a d1a vss cap_cmim w=4u l=4u
xcd1b d1b vss cap_cmim w=4u l=4u
xmd1 ed1 nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u
* second stage, as the first
xqd2a d2b d1a ed2 vss npn13G2 Nx=1
xqd2b d2a d1b ed2 vss npn13G2 Nx=1
xrd2a vcc d2a vss rppd w=1u l=2.05u
xrd2b vcc d2b vss rppd w=1u l=2.05u
xcd2a d2a vss cap_cmim w=4u l=4u
xcd2b d2b vss cap_cmim w=4u l=4u
xmd2 ed2 nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* comparator latch tree
xqc1a cb d2b ec vss npn13G2 Nx=2
xqc1b ca d2a ec vss npn13G2 Nx=2
xrc1a vcc ca vss rppd w=2u l=1.15u
xrc1b vcc cb vss rppd w=2u l=1.15u
xmc1 ec nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=20 as=1.5p ad=1.5p ps=11.2u pd=11.2u
* 16 latch clock pairs on each side, about 250 fF
xqc2a vcc ca cmp vss npn13G2 Nx=4
xqc2b vcc cb cmn vss npn13G2 Nx=4
xmc2a cmp nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=25 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xmc2b cmn nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=25 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* output flip-flop tree
xqo1a ob rb eo vss npn13G2 Nx=2
xqo1b oa ra eo vss npn13G2 Nx=2
xro1a vcc oa vss rppd w=2u l=1.15u
xro1b vcc ob vss rppd w=2u l=1.15u
xmo1 eo nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=20 as=1.5p ad=1.5p ps=11.2u pd=11.2u
* ten latches, about 160 fF a side
xqo2a vcc oa ofp vss npn13G2 Nx=2
xqo2b vcc ob ofn vss npn13G2 Nx=2
xmo2a ofp nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=15 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xmo2b ofn nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=15 as=1.5p ad=1.5p ps=11.2u pd=11.2u
.ends efold_clk
