* errfreefold: DC transition levels with the T/H in track and the comparator masters transparent

* supply and reference: host bandgap over an rppd resistor, ideal mirror into IREF
vcc vcc 0 {vdd}
vbg bandgap 0 1.2
xrref bandgap sense 0 rppd w=1u l=46.4u
vsense sense 0 0
vhost host 0 {vdd}
fref host iref vsense 1
.nodeset v(iref)=1.06 v(nb)=1.06
xbias iref nb vcas vcasf vcc 0 efold_bias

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
vsrcp srcp cm dc 0
esrcn srcn cm srcp cm -1
rsrcp srcp vinp 50
rsrcn srcn vinn 50

* front end
xth vinp vinn thp thn shp shn nb vcas vcc 0 efold_th
xfold shp shn ap an bp bn nb vcasf vcc 0 efold_fold
xring ap an bp bn f0p f0n f1p f1n f2p f2n f3p f3n 0 efold_interp
xpre0 f0p f0n p0p p0n nb vcc 0 efold_preamp
xpre1 f1p f1n p1p p1n nb vcc 0 efold_preamp
xpre2 f2p f2n p2p p2n nb vcc 0 efold_preamp
xpre3 f3p f3n p3p p3n nb vcc 0 efold_preamp
xcoarse shp shn cp cn dp dn gp gn hp hn cmp cmn nb vcasf vcc 0 efold_coarse

* fine comparators; the slaves load the masters as in the converter
xm0 p0p p0n cmp cmn m0p m0n nb vcc 0 efold_latch
xs0 m0p m0n cmn cmp t0p t0n nb vcc 0 efold_latch
xm1 p1p p1n cmp cmn m1p m1n nb vcc 0 efold_latch
xs1 m1p m1n cmn cmp t1p t1n nb vcc 0 efold_latch
xm2 p2p p2n cmp cmn m2p m2n nb vcc 0 efold_latch
xs2 m2p m2n cmn cmp t2p t2n nb vcc 0 efold_latch
xm3 p3p p3n cmp cmn m3p m3n nb vcc 0 efold_latch
xs3 m3p m3n cmn cmp t3p t3n nb vcc 0 efold_latch

.control
set wr_singlescale
set wr_vecnames
dc vsrcp -0.24 0.24 0.001
wrdata dnl.txt v(srcp) v(srcn) v(m0p) v(m0n) v(m1p) v(m1n) v(m2p) v(m2n) v(m3p) v(m3n)
.endc
.end
