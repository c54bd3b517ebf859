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

* input pair
* Nx=8 keeps the self-heating tail of a full-scale step near 1 mV
xqip cip vinp eip vss npn13G2 Nx=8
xqin cin vinn ein vss npn13G2 Nx=8
* 136 ohm with re sets the buffer gain to 0.75
xreip eip itail vss rppd w=4u l=1.83u
xrein ein itail vss rppd w=4u l=1.83u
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

* 115 ohm: 0.23 V quiescent, 0.46 V with the whole 4 mA steered
xrlp vcc bufp vss rppd w=4u l=1.51u
xrln vcc bufn vss rppd w=4u l=1.51u
* 135 ohm in series, so the 2 mA pull-down drops the follower base by 0.5 V in hold
xrbp bufp basep vss rppd w=4u l=1.815u
xrbn bufn basen vss rppd w=4u l=1.815u

* switched followers
* Nx=2 for 2 mA, and its self-heating offsets that of the pairs
xqfp colp basep holdp vss npn13G2 Nx=2
xqfn coln basen holdn vss npn13G2 Nx=2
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

* output pair
* Nx=8 keeps the self-heating tail of a full-scale step near 1 mV
xqop cop holdp eop vss npn13G2 Nx=8
xqon con holdn eon vss npn13G2 Nx=8
* 175 ohm with re sets the output pair gain to 1.07
xreop eop otail vss rppd w=4u l=2.43u
xreon eon otail vss rppd w=4u l=2.43u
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

* 200 ohm: output common mode at VCC - 0.3 V
xrop vcc outp vss rppd w=4u l=2.82u
xron vcc outn vss rppd w=4u l=2.82u
.ends efold_th
