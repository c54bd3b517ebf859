* errfreefold model: T/H and fine channels on a full-scale sine at 1531.25 MHz, with efold_clk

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

* input: 377.6 mV differential peak (-0.5 dBFS), 49 cycles in 128 conversions, 50 ohm a side.
* Consecutive samples differ by up to 0.70 V, so every channel crosses whole folds between
* conversions, as it does at 1.9 GHz; the tone is kept off the agreement bench's 1906.25 MHz.
* It starts at +350 mV, where the step deck starts, whose start it takes.
vcm cm 0 {vdd-1.3}
vsrcp srcp cm sin(0 0.1888 1531.25meg 0 0 68)
vsrcn srcn cm sin(0 -0.1888 1531.25meg 0 0 68)
rsrcp srcp vinp 50
rsrcn srcn vinn 50

.include cells/efold_front.spice
xfront vinp vinn thp thn cmp cmn t0p t0n t1p t1n t2p t2n t3p t3n
+ cp cn dp dn gp gn hp hn nb nbq vcas vcasf vcasq vcc 0 efold_front

.save v(clkp) v(clkn) v(thp) v(thn) v(cmp) v(cmn) v(srcp) v(srcn) v(xfront.shp) v(xfront.shn) v(xfront.p0p) v(xfront.p0n) v(xfront.p1p) v(xfront.p1n) v(xfront.p2p) v(xfront.p2n) v(xfront.p3p) v(xfront.p3n)

.control
set wr_singlescale
set wr_vecnames
* 28 whole conversions; the reader leaves the first four out, and a later latch leaves
* more of the rest limiting at the preamps
tran 0.5p 7.3n 0 2p
wrdata swing.txt v(clkp) v(clkn) v(thp) v(thn) v(cmp) v(cmn) v(srcp) v(srcn) v(xfront.shp) v(xfront.shn) v(xfront.p0p) v(xfront.p0n) v(xfront.p1p) v(xfront.p1n) v(xfront.p2p) v(xfront.p2n) v(xfront.p3p) v(xfront.p3n)
.endc
.end
