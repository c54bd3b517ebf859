* efold_fold: reference ladders and the two folders A and B
.subckt efold_fold inp inn ap an bp bn nb sp sn vcasf vcasq vcc vss

* ladder followers
* Nx=8 for the 4 mA ladder current
xqfp vcc inp p0 vss npn13G2 Nx=8
xqfn vcc inn n0 vss npn13G2 Nx=8

* P ladder, 9.4 ohm a segment for 37.5 mV a tap at 4 mA
* The ladder is an RC line driven from p0 and open at the foot, and in the first
* drawing its taps carried 30 to 60 fF of wire each. At 2 mA and 18.75 ohm the extracted
* folders settled with 86 ps against 55 ps on the schematic, so the current is
* doubled and the segments are twice as wide. 1.165 um was trimmed in the
* fine_dc bench at 20 um width; doubling w keeps the ratio of the end contacts.
xrp1 p0 p1 vss rppd w=40u l=1.165u
xrp2 p1 p2 vss rppd w=40u l=1.165u
xrp3 p2 p3 vss rppd w=40u l=1.165u
xrp4 p3 p4 vss rppd w=40u l=1.165u
xrp5 p4 p5 vss rppd w=40u l=1.165u
xrp6 p5 p6 vss rppd w=40u l=1.165u
xrp7 p6 p7 vss rppd w=40u l=1.165u
xrp8 p7 p8 vss rppd w=40u l=1.165u

* N ladder
xrn1 n0 n1 vss rppd w=40u l=1.165u
xrn2 n1 n2 vss rppd w=40u l=1.165u
xrn3 n2 n3 vss rppd w=40u l=1.165u
xrn4 n3 n4 vss rppd w=40u l=1.165u
xrn5 n4 n5 vss rppd w=40u l=1.165u
xrn6 n5 n6 vss rppd w=40u l=1.165u
xrn7 n6 n7 vss rppd w=40u l=1.165u
xrn8 n7 n8 vss rppd w=40u l=1.165u

* ladder cascodes, over the ladder sinks of efold_lsink at sp and sn
* The ladder current sets full scale, so the sinks hang on the quiet line nbq
* under npn13G2 cascodes whose base vcasq is held at AC. The cascode keeps the
* sink drain still, so neither its Cgd reaches nbq nor its 100 fF of drain
* capacitance moves the ladder current with VCC. It also keeps that capacitance
* off the foot of the ladder, where it added 13 ps to every tap.
* Nx=8 for 4 mA
xqcsp p8 vcasq sp vss npn13G2 Nx=8
xqcsn n8 vcasq sn vss npn13G2 Nx=8

* Folder A, pairs at -300, -100, +100, +300 mV. Each side is four Nx=1 units
* because one instance is one mismatch draw (0.2 mA a unit). Eight a side would halve
* the pairs' offsets, but their wiring slowed the drawn folder by a third.

* pair at -300 mV, taps p1 and n7
xqa0p1 ean p1 ea0 vss npn13G2 Nx=1
xqa0p2 ean p1 ea0 vss npn13G2 Nx=1
xqa0p3 ean p1 ea0 vss npn13G2 Nx=1
xqa0p4 ean p1 ea0 vss npn13G2 Nx=1
xqa0n1 eap n7 ea0 vss npn13G2 Nx=1
xqa0n2 eap n7 ea0 vss npn13G2 Nx=1
xqa0n3 eap n7 ea0 vss npn13G2 Nx=1
xqa0n4 eap n7 ea0 vss npn13G2 Nx=1
* 0.8 mA tail from four separate units, because m= copies share one mismatch draw.
* Each unit is drawn as one finger of 20 um, so the extraction holds no more MOS devices
* than with the 0.4 mA tails of 10 um fingers (the converter's run time goes with their number).
xmta01 ea0 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmta02 ea0 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmta03 ea0 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmta04 ea0 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u

* pair at -100 mV, taps p3 and n5
xqa1p1 eap p3 ea1 vss npn13G2 Nx=1
xqa1p2 eap p3 ea1 vss npn13G2 Nx=1
xqa1p3 eap p3 ea1 vss npn13G2 Nx=1
xqa1p4 eap p3 ea1 vss npn13G2 Nx=1
xqa1n1 ean n5 ea1 vss npn13G2 Nx=1
xqa1n2 ean n5 ea1 vss npn13G2 Nx=1
xqa1n3 ean n5 ea1 vss npn13G2 Nx=1
xqa1n4 ean n5 ea1 vss npn13G2 Nx=1
xmta11 ea1 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmta12 ea1 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmta13 ea1 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmta14 ea1 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u

* pair at +100 mV, taps p5 and n3
xqa2p1 ean p5 ea2 vss npn13G2 Nx=1
xqa2p2 ean p5 ea2 vss npn13G2 Nx=1
xqa2p3 ean p5 ea2 vss npn13G2 Nx=1
xqa2p4 ean p5 ea2 vss npn13G2 Nx=1
xqa2n1 eap n3 ea2 vss npn13G2 Nx=1
xqa2n2 eap n3 ea2 vss npn13G2 Nx=1
xqa2n3 eap n3 ea2 vss npn13G2 Nx=1
xqa2n4 eap n3 ea2 vss npn13G2 Nx=1
xmta21 ea2 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmta22 ea2 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmta23 ea2 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmta24 ea2 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u

* pair at +300 mV, taps p7 and n1
xqa3p1 eap p7 ea3 vss npn13G2 Nx=1
xqa3p2 eap p7 ea3 vss npn13G2 Nx=1
xqa3p3 eap p7 ea3 vss npn13G2 Nx=1
xqa3p4 eap p7 ea3 vss npn13G2 Nx=1
xqa3n1 ean n1 ea3 vss npn13G2 Nx=1
xqa3n2 ean n1 ea3 vss npn13G2 Nx=1
xqa3n3 ean n1 ea3 vss npn13G2 Nx=1
xqa3n4 ean n1 ea3 vss npn13G2 Nx=1
xmta31 ea3 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmta32 ea3 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmta33 ea3 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmta34 ea3 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u

* Balancing current. With four pairs the two sides of A would carry equal current
* far below -300 mV and never cross zero, so ap takes one tail more. It comes from
* a pair with both collectors on ap, because a bare sink at the cascode emitter
* sits at 1.9 V Vds, runs 4 % above the tails and moves A's crossings by 3 mV.
xqabp1 eap p4 eab vss npn13G2 Nx=1
xqabp2 eap p4 eab vss npn13G2 Nx=1
xqabp3 eap p4 eab vss npn13G2 Nx=1
xqabp4 eap p4 eab vss npn13G2 Nx=1
xqabn1 eap n4 eab vss npn13G2 Nx=1
xqabn2 eap n4 eab vss npn13G2 Nx=1
xqabn3 eap n4 eab vss npn13G2 Nx=1
xqabn4 eap n4 eab vss npn13G2 Nx=1
xmtab1 eab nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtab2 eab nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtab3 eab nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtab4 eab nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u

* Dummy of the balancing pair on ean
* Without it eap carries eight collectors more than ean, and the supply ripple
* that the cascode emitters follow turns that capacitance into a differential
* current. The dummy runs on a 28 uA bleed, because an npn13G2 at zero current
* stalls the operating point, and the balancing pair gets the same 28 uA more so
* that both sides of A keep equal currents.
xqadp1 ean p4 ead vss npn13G2 Nx=1
xqadp2 ean p4 ead vss npn13G2 Nx=1
xqadp3 ean p4 ead vss npn13G2 Nx=1
xqadp4 ean p4 ead vss npn13G2 Nx=1
xqadn1 ean n4 ead vss npn13G2 Nx=1
xqadn2 ean n4 ead vss npn13G2 Nx=1
xqadn3 ean n4 ead vss npn13G2 Nx=1
xqadn4 ean n4 ead vss npn13G2 Nx=1
xmtad ead nb vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmtabx eab nb vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Folder B, pairs at -400, -200, 0, +200, +400 mV

* pair at -400 mV, taps p0 and n8
xqb0p1 ebp p0 eb0 vss npn13G2 Nx=1
xqb0p2 ebp p0 eb0 vss npn13G2 Nx=1
xqb0p3 ebp p0 eb0 vss npn13G2 Nx=1
xqb0p4 ebp p0 eb0 vss npn13G2 Nx=1
xqb0n1 ebn n8 eb0 vss npn13G2 Nx=1
xqb0n2 ebn n8 eb0 vss npn13G2 Nx=1
xqb0n3 ebn n8 eb0 vss npn13G2 Nx=1
xqb0n4 ebn n8 eb0 vss npn13G2 Nx=1
xmtb01 eb0 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb02 eb0 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb03 eb0 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb04 eb0 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u

* pair at -200 mV, taps p2 and n6
xqb1p1 ebn p2 eb1 vss npn13G2 Nx=1
xqb1p2 ebn p2 eb1 vss npn13G2 Nx=1
xqb1p3 ebn p2 eb1 vss npn13G2 Nx=1
xqb1p4 ebn p2 eb1 vss npn13G2 Nx=1
xqb1n1 ebp n6 eb1 vss npn13G2 Nx=1
xqb1n2 ebp n6 eb1 vss npn13G2 Nx=1
xqb1n3 ebp n6 eb1 vss npn13G2 Nx=1
xqb1n4 ebp n6 eb1 vss npn13G2 Nx=1
xmtb11 eb1 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb12 eb1 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb13 eb1 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb14 eb1 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u

* pair at 0 mV, taps p4 and n4
xqb2p1 ebp p4 eb2 vss npn13G2 Nx=1
xqb2p2 ebp p4 eb2 vss npn13G2 Nx=1
xqb2p3 ebp p4 eb2 vss npn13G2 Nx=1
xqb2p4 ebp p4 eb2 vss npn13G2 Nx=1
xqb2n1 ebn n4 eb2 vss npn13G2 Nx=1
xqb2n2 ebn n4 eb2 vss npn13G2 Nx=1
xqb2n3 ebn n4 eb2 vss npn13G2 Nx=1
xqb2n4 ebn n4 eb2 vss npn13G2 Nx=1
xmtb21 eb2 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb22 eb2 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb23 eb2 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb24 eb2 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u

* pair at +200 mV, taps p6 and n2
xqb3p1 ebn p6 eb3 vss npn13G2 Nx=1
xqb3p2 ebn p6 eb3 vss npn13G2 Nx=1
xqb3p3 ebn p6 eb3 vss npn13G2 Nx=1
xqb3p4 ebn p6 eb3 vss npn13G2 Nx=1
xqb3n1 ebp n2 eb3 vss npn13G2 Nx=1
xqb3n2 ebp n2 eb3 vss npn13G2 Nx=1
xqb3n3 ebp n2 eb3 vss npn13G2 Nx=1
xqb3n4 ebp n2 eb3 vss npn13G2 Nx=1
xmtb31 eb3 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb32 eb3 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb33 eb3 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb34 eb3 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u

* pair at +400 mV, taps p8 and n0
xqb4p1 ebp p8 eb4 vss npn13G2 Nx=1
xqb4p2 ebp p8 eb4 vss npn13G2 Nx=1
xqb4p3 ebp p8 eb4 vss npn13G2 Nx=1
xqb4p4 ebp p8 eb4 vss npn13G2 Nx=1
xqb4n1 ebn n0 eb4 vss npn13G2 Nx=1
xqb4n2 ebn n0 eb4 vss npn13G2 Nx=1
xqb4n3 ebn n0 eb4 vss npn13G2 Nx=1
xqb4n4 ebn n0 eb4 vss npn13G2 Nx=1
xmtb41 eb4 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb42 eb4 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb43 eb4 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u
xmtb44 eb4 nb vss vss sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=22.4u pd=22.4u

* shared cascodes
* Nx=2 for the 0.4 to 1.2 mA left after the bleeds
xqcap ap vcasf eap vss npn13G2 Nx=2
xqcan an vcasf ean vss npn13G2 Nx=2
xqcbp bp vcasf ebp vss npn13G2 Nx=2
xqcbn bn vcasf ebn vss npn13G2 Nx=2

* bleeds, 1.2 mA into each cascode emitter
* A folder side carries two or three 0.8 mA tails, and only one tail's worth of that is
* signal. The bleeds take 1.2 mA of the rest straight from VCC, so the loads see 0.4 to
* 1.2 mA and keep their 380 ohm, which doubles the folder gain over 0.4 mA tails. The
* gain sets how far the preamp and latch offsets stay below the pairs' own. Each bleed
* drops 0.5 V plus the cascode's Vbe, whatever VCC.
xrbap vcc eap vss rppd w=4u l=17.16u
xrban vcc ean vss rppd w=4u l=17.16u
xrbbp vcc ebp vss rppd w=4u l=17.16u
xrbbn vcc ebn vss rppd w=4u l=17.16u

* loads
* 380 ohm, the most that keeps the 1.2 mA side within a 0.46 V drop
xrlap vcc ap vss rppd w=4u l=5.58u
xrlan vcc an vss rppd w=4u l=5.58u
xrlbp vcc bp vss rppd w=4u l=5.58u
xrlbn vcc bn vss rppd w=4u l=5.58u
.ends efold_fold
