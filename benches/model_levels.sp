* errfreefold model: DC levels of the fine and coarse comparators, T/H in track, masters transparent

* supply and reference: host bandgap over an rppd resistor, ideal mirror into IREF
vcc vcc 0 {vdd}
vbg bandgap 0 1.2
xrref bandgap sense 0 rppd w=1u l=46.4u
vsense sense 0 0
vhost host 0 {vdd}
fref host iref vsense 1
.nodeset v(iref)=1.06 v(nb)=1.06 v(nbq)=1.06
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

* static clocks at L1, hung from VCC as the clock followers are: T/H tracking, masters transparent, slaves holding
* An ideal source straight on a clock net stalls the operating point, so each goes through 50 ohm.
vthp vcc thps 1.18
vthn vcc thns 0.88
vcmp vcc cmps 0.88
vcmn vcc cmns 1.18
* The 50 ohm resistors of the clocks and the source are silent: the source's own noise and
* jitter are counted apart from the converter's.
rthp thps thp 50 noisy=0
rthn thns thn 50 noisy=0
rcmp cmps cmp 50 noisy=0
rcmn cmns cmn 50 noisy=0

* input: vid = 2 x v(srcp, cm), 50 ohm a side
vcm cm 0 {vdd-1.3}
vsrcp srcp cm dc 0 ac 0
esrcn srcn cm srcp cm -1
rsrcp srcp vinp 50 noisy=0
rsrcn srcn vinn 50 noisy=0

* front end with its wire loads
.include cells/efold_front.spice
xfront vinp vinn thp thn cmp cmn t0p t0n t1p t1n t2p t2n t3p t3n
+ cp cn dp dn gp gn hp hn nb nbq vcas vcasf vcasq vcc 0 efold_front

.control
set wr_singlescale
set wr_vecnames
* vid from -460 to +460 mV in 4 mV steps, past the outer fine crossings at +-400 mV; the levels
* lie within 0.06 mV of those of 2 mV steps (tt, 2026-12-21)
dc vsrcp -0.23 0.23 0.002
let m0 = v(xfront.m0p) - v(xfront.m0n)
let m1 = v(xfront.m1p) - v(xfront.m1n)
let m2 = v(xfront.m2p) - v(xfront.m2n)
let m3 = v(xfront.m3p) - v(xfront.m3n)
let mc = v(xfront.xcoarse.mc1) - v(xfront.xcoarse.mc2)
let md = v(xfront.xcoarse.md1) - v(xfront.xcoarse.md2)
let mg = v(xfront.xcoarse.mg1) - v(xfront.xcoarse.mg2)
let mh = v(xfront.xcoarse.mh1) - v(xfront.xcoarse.mh2)
let p0 = v(xfront.p0p) - v(xfront.p0n)
let p1 = v(xfront.p1p) - v(xfront.p1n)
let p2 = v(xfront.p2p) - v(xfront.p2n)
let p3 = v(xfront.p3p) - v(xfront.p3n)
let f0 = v(xfront.f0p) - v(xfront.f0n)
let f1 = v(xfront.f1p) - v(xfront.f1n)
let f2 = v(xfront.f2p) - v(xfront.f2n)
let f3 = v(xfront.f3p) - v(xfront.f3n)
wrdata levels.txt v(srcp) v(srcn) m0 m1 m2 m3 mc md mg mh p0 p1 p2 p3 f0 f1 f2 f3
.endc
.end
