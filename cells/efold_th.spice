* efold_th: input buffer, switched-emitter-follower track-and-hold, output pair
.subckt efold_th vinp vinn thp thn outp outn nb nbq vcas vcc vss

* cascode base at VCC - 0.35 V
* We use our own level here because vcas leaves the input and output pairs
* near 0.2 V Vce on +-800 mV inputs.
* 1.5k at 230 uA for the 0.35 V drop
xrcasth vcc vcasth vss rppd w=1u l=5.57u
* 200 uA, two units
xmcasth vcasth nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
* 600 fF holds the level against cascode base current steps
xccasth vcasth vcc cap_cmim w=20u l=20u

* input pair, four units a side, each with its own emitter resistor
* One npn13G2 instance is one mismatch draw whatever its Nx, and the same holds
* for each rppd, so both the Vbe and the degeneration offsets average over four.
* Nx=2 a unit keeps the current density, and with it the self-heating tail of a
* full-scale step near 1 mV.
xqip1 cip vinp eip1 vss npn13G2 Nx=2
xqip2 cip vinp eip2 vss npn13G2 Nx=2
xqip3 cip vinp eip3 vss npn13G2 Nx=2
xqip4 cip vinp eip4 vss npn13G2 Nx=2
xqin1 cin vinn ein1 vss npn13G2 Nx=2
xqin2 cin vinn ein2 vss npn13G2 Nx=2
xqin3 cin vinn ein3 vss npn13G2 Nx=2
xqin4 cin vinn ein4 vss npn13G2 Nx=2
* 544 ohm a unit (136 ohm a side) with re sets the buffer gain to 0.75
xreip1 eip1 itail vss rppd w=2u l=3.94u
xreip2 eip2 itail vss rppd w=2u l=3.94u
xreip3 eip3 itail vss rppd w=2u l=3.94u
xreip4 eip4 itail vss rppd w=2u l=3.94u
xrein1 ein1 itail vss rppd w=2u l=3.94u
xrein2 ein2 itail vss rppd w=2u l=3.94u
xrein3 ein3 itail vss rppd w=2u l=3.94u
xrein4 ein4 itail vss rppd w=2u l=3.94u
* 4 mA tail, on a line of its own filtered from nbq
* The tail current sets the buffer gain. Its drain follows the source's common
* mode rather than VCC, so it needs no cascode, and it has no room for one (0.58 V
* at 3.0 V and -20 C). Its own line keeps its Cgd off nbq should a host's common
* mode follow VCC.
xrti nbq nbi vss rppd w=1u l=190u
xcti nbi vss cap_cmim w=30u l=30u
xmitail itail nbi vss vss sg13_hv_nmos w=10u l=1u ng=2 m=40 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* input cascodes, crossed onto the buffer loads
* Nx=2 for 2 mA
xqcip bufn vcasth cip vss npn13G2 Nx=2
xqcin bufp vcasth cin vss npn13G2 Nx=2
* 100 uA keeps a cascode on when an over-range input cuts off its side
xmbleedcp cip nb vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xmbleedcn cin nb vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* 115 ohm a side from four 460 ohm units: 0.23 V quiescent, 0.46 V with the whole 4 mA steered
xrlp1 vcc bufp vss rppd w=2u l=3.3u
xrlp2 vcc bufp vss rppd w=2u l=3.3u
xrlp3 vcc bufp vss rppd w=2u l=3.3u
xrlp4 vcc bufp vss rppd w=2u l=3.3u
xrln1 vcc bufn vss rppd w=2u l=3.3u
xrln2 vcc bufn vss rppd w=2u l=3.3u
xrln3 vcc bufn vss rppd w=2u l=3.3u
xrln4 vcc bufn vss rppd w=2u l=3.3u
* 135 ohm in series, so the 2 mA pull-down drops the follower base by 0.5 V in hold
xrbp bufp basep vss rppd w=4u l=1.815u
xrbn bufn basen vss rppd w=4u l=1.815u

* switched followers, four Nx=1 units a side for four mismatch draws
xqfp1 colp basep holdp vss npn13G2 Nx=1
xqfp2 colp basep holdp vss npn13G2 Nx=1
xqfp3 colp basep holdp vss npn13G2 Nx=1
xqfp4 colp basep holdp vss npn13G2 Nx=1
xqfn1 coln basen holdn vss npn13G2 Nx=1
xqfn2 coln basen holdn vss npn13G2 Nx=1
xqfn3 coln basen holdn vss npn13G2 Nx=1
xqfn4 coln basen holdn vss npn13G2 Nx=1
* 50 ohm takes 0.1 V off the follower Vce while it recharges CH
xrcp vcc colp vss rppd w=8u l=1.28u
xrcn vcc coln vss rppd w=8u l=1.28u

* hold capacitors
* 300 fF keeps the droop under 0.02 LSB at 85 C
xchp holdp vcc cap_cmim w=14u l=14u
xchn holdn vcc cap_cmim w=14u l=14u

* clock level shift
* We drop the clocks by 0.3 V so that both switches keep 0.4 V Vce at 85 C.
* This draws 0.5 mA from each clock line.
* 600 ohm at 0.5 mA
xrsthp thp thpi vss rppd w=1u l=2.05u
xrsthn thn thni vss rppd w=1u l=2.05u
* 300 fF, several times the switch bases, passes the edges
xcsthp thp thpi cap_cmim w=14u l=14u
xcsthn thn thni cap_cmim w=14u l=14u
* 0.5 mA, five units
xmsthp thpi nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xmsthn thni nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* track and hold switches
* Nx=2 for 2 mA
xqtp holdp thni swp vss npn13G2 Nx=2
xqhp hcp thpi swp vss npn13G2 Nx=2
xqtn holdn thni swn vss npn13G2 Nx=2
xqhn hcn thpi swn vss npn13G2 Nx=2
* 2 mA a side, follower bias in track and pull-down in hold
xmswp swp nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=20 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xmswn swn nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=20 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* pull-down cascodes
* The follower base sits near VCC in track, 2 Vbe above the switch emitters,
* so the hold switch needs a cascode to stay under 1.5 V.
* Nx=2 for 2 mA
xqchp basep vcas hcp vss npn13G2 Nx=2
xqchn basen vcas hcn vss npn13G2 Nx=2
* 100 uA keeps the cascode on in track, or its Vce passes 1.5 V at -20 C
xmbleedp hcp nb vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xmbleedn hcn nb vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* output pair, four Nx=2 units a side with their own emitter resistors, as the input pair
xqop1 cop holdp eop1 vss npn13G2 Nx=2
xqop2 cop holdp eop2 vss npn13G2 Nx=2
xqop3 cop holdp eop3 vss npn13G2 Nx=2
xqop4 cop holdp eop4 vss npn13G2 Nx=2
xqon1 con holdn eon1 vss npn13G2 Nx=2
xqon2 con holdn eon2 vss npn13G2 Nx=2
xqon3 con holdn eon3 vss npn13G2 Nx=2
xqon4 con holdn eon4 vss npn13G2 Nx=2
* 700 ohm a unit (175 ohm a side) with re sets the output pair gain to 1.07
xreop1 eop1 otail vss rppd w=2u l=5.15u
xreop2 eop2 otail vss rppd w=2u l=5.15u
xreop3 eop3 otail vss rppd w=2u l=5.15u
xreop4 eop4 otail vss rppd w=2u l=5.15u
xreon1 eon1 otail vss rppd w=2u l=5.15u
xreon2 eon2 otail vss rppd w=2u l=5.15u
xreon3 eon3 otail vss rppd w=2u l=5.15u
xreon4 eon4 otail vss rppd w=2u l=5.15u
* 3 mA tail on nbq, under a cascode held at AC
* otail follows VCC, and on a bare sink its Cgd would put the ripple on the gate
* line. The cascode base sits 0.75 V and one Vbe below VCC at DC, which leaves
* the sink about 0.38 V and the cascode about 0.34 V at 3.0 V and -20 C.
* 7.5k at 100 uA for the 0.75 V drop
xrot vcc vot vss rppd w=1u l=28u
xmot vot nb vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
* 50k and 2.4 pF hold the base at AC
xrotf vot votf vss rppd w=1u l=190u
xcotf votf vss cap_cmim w=40u l=40u
* 4k in the collector keeps the follower near 1.2 V Vce
xrqot vcc cot vss rppd w=1u l=15u
xqot cot votf vcot vss npn13G2 Nx=1
xmotf vcot nbq vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
* Nx=4 for 3 mA
xqcot otail vcot otc vss npn13G2 Nx=4
xmotail otc nbq vss vss sg13_hv_nmos w=10u l=1u ng=2 m=30 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* output cascodes, crossed onto the loads
* Nx=2 for 1.5 mA
xqcop outn vcasth cop vss npn13G2 Nx=2
xqcon outp vcasth con vss npn13G2 Nx=2

* 200 ohm a side from four 800 ohm units: output common mode at VCC - 0.3 V
xrop1 vcc outp vss rppd w=2u l=5.93u
xrop2 vcc outp vss rppd w=2u l=5.93u
xrop3 vcc outp vss rppd w=2u l=5.93u
xrop4 vcc outp vss rppd w=2u l=5.93u
xron1 vcc outn vss rppd w=2u l=5.93u
xron2 vcc outn vss rppd w=2u l=5.93u
xron3 vcc outn vss rppd w=2u l=5.93u
xron4 vcc outn vss rppd w=2u l=5.93u
.ends efold_th
