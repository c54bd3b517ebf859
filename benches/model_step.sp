* errfreefold model: T/H track step, droop, feed-through and the late input at the latch, with efold_clk

* supply and reference: host bandgap over an rppd resistor, ideal mirror into IREF
vcc vcc 0 {vdd}
vbg bandgap 0 1.2
xrref bandgap sense 0 rppd w=1u l=46.4u
vsense sense 0 0
vhost host 0 {vdd}
fref host iref vsense 1
.nodeset v(iref)=1.06 v(nb)=1.06 v(nbq)=1.06
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

* clock, 4 GHz, 25 ps 20-80 edges, 50 ohm a side; rising edge n at 121 ps + n x 250 ps
vclkp clksp 0 pulse({vdd-0.45} {vdd-0.15} 100p 42p 42p 83p 250p)
vclkn clksn 0 pulse({vdd-0.15} {vdd-0.45} 100p 42p 42p 83p 250p)
rclkp clksp clkp 50
rclkn clksn clkn 50
xclk clkp clkn thp thn cmp cmn ofp ofn nb vcc 0 efold_clk
* the output flip-flop clock tree's load in efold_back: ten latches and 25 fF of wire a side
cofp ofp 0 185f
cofn ofn 0 185f

* input, vid = 2 x v(srcp, cm), 50 ohm a side, 5 ps edges
* +350 mV held in cycle 1 (droop); a step to 0 at 520 ps, 10 ps into track (track response); 0 held in
* cycles 2 and 3; +20 mV at 1151 ps, 30 ps after the sampling edge of cycle 4 (feed-through
* and the late input at the latch); held in full in cycle 5
vcm cm 0 {vdd-1.3}
vsrcp srcp cm pwl(0 0.175 520p 0.175 525p 0 1151p 0 1156p 0.01)
esrcn srcn cm srcp cm -1
rsrcp srcp vinp 50
rsrcn srcn vinn 50

.include cells/efold_front.spice
xfront vinp vinn thp thn cmp cmn t0p t0n t1p t1n t2p t2n t3p t3n
+ cp cn dp dn gp gn hp hn nb nbq vcas vcasf vcasq vcc 0 efold_front

.save v(clkp) v(clkn) v(thp) v(thn) v(cmp) v(cmn) v(srcp) v(srcn) v(xfront.shp) v(xfront.shn) v(xfront.p0p) v(xfront.p0n) v(xfront.p1p) v(xfront.p1n) v(xfront.p2p) v(xfront.p2n) v(xfront.p3p) v(xfront.p3n)

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 1.65n 0 1p
wrdata step.txt v(clkp) v(clkn) v(thp) v(thn) v(cmp) v(cmn) v(srcp) v(srcn) v(xfront.shp) v(xfront.shn) v(xfront.p0p) v(xfront.p0n) v(xfront.p1p) v(xfront.p1n) v(xfront.p2p) v(xfront.p2n) v(xfront.p3p) v(xfront.p3n)
.endc
.end
