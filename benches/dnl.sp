* errfreefold: DC transition levels with the T/H in track and the comparator masters transparent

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
rthp thps thp 50
rthn thns thn 50
rcmp cmps cmp 50
rcmn cmns cmn 50

* input: vid = 2 x v(srcp, cm), 50 ohm a side
vcm cm 0 {vdd-1.3}
vsrcp srcp cm dc -0.24
esrcn srcn cm srcp cm -1
rsrcp srcp vinp 50
rsrcn srcn vinn 50

* front end with its wire loads
.include cells/efold_front.spice
xfront vinp vinn thp thn cmp cmn t0p t0n t1p t1n t2p t2n t3p t3n
+ cp cn dp dn gp gn hp hn nb nbq vcas vcasf vcasq vcc 0 efold_front

.control
set wr_singlescale
set wr_vecnames
dc vsrcp -0.24 0.24 0.002
let m0 = v(xfront.m0p) - v(xfront.m0n)
let m1 = v(xfront.m1p) - v(xfront.m1n)
let m2 = v(xfront.m2p) - v(xfront.m2n)
let m3 = v(xfront.m3p) - v(xfront.m3n)
let th = v(xfront.shp) - v(xfront.shn)
wrdata dnl.txt v(srcp) v(srcn) m0 m1 m2 m3 th
.endc
.end
