* errfreefold: fine comparator inputs at each master latch instant under 50 mV at 250 MHz on VCC, input at DC levels
.include cells/efold_front.spice

* supply with its aggressor, and a quiet host supply and reference
vcc vcc 0 dc {vdd} sin({vdd} 0.05 250meg)
vbg bandgap 0 1.2
xrref bandgap sense 0 rppd w=1u l=46.4u
vsense sense 0 0
vhost host 0 {vdd}
fref host iref vsense 1

* clock, 4 GHz, 25 ps 20-80 edges, 50 ohm a side; rising edge n at 121 ps + n x 250 ps
vclkp clksp 0 pulse({vdd-0.45} {vdd-0.15} 100p 42p 42p 83p 250p)
vclkn clksn 0 pulse({vdd-0.15} {vdd-0.45} 100p 42p 42p 83p 250p)
rclkp clksp clkp 50
rclkn clksn clkn 50

* input: vid = 2 x v(srcp, cm), 50 ohm a side
* The input is held for 13 conversions at t2's crossing near +350 mV, where the coupling is
* largest. The model bench sets the level from its own DC sweep (half of vid). On top sits a
* +-5 mV square wave at 1 GHz, whose amplitude in the latched samples gives the channel's slope.
* It changes 272.5 ps after a sampling edge, after the masters have latched and early enough
* to settle in the track phase.
.param level=0.175
vcm cm 0 {vdd-1.3}
vlevel srcp mid dc {level}
vdither mid cm dc 0 pulse(-2.5m 2.5m 272.5p 25p 25p 475p 1000p)
esrcn srcn cm srcp cm -1
rsrcp srcp vinp 50
rsrcn srcn vinn 50

.nodeset v(iref)=1.06 v(nb)=1.06 v(nbq)=1.06
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias
xclk clkp clkn thp thn cmp cmn ofp ofn nb vcc 0 efold_clk
xfront vinp vinn thp thn cmp cmn t0p t0n t1p t1n t2p t2n t3p t3n
+ cp cn dp dn gp gn hp hn nb nbq vcas vcasf vcasq vcc 0 efold_front

* output flip-flop clock: the ten latches of efold_back and their wire, as efold_clk estimates them
cofp ofp 0 160f
cofn ofn 0 160f

* on one line, because tempstart.py drops .save lines but not their continuations
.save v(vcc) v(clkp) v(clkn) v(srcp) v(mid) v(cm) v(cmp) v(cmn) v(xfront.p0p) v(xfront.p0n) v(xfront.p1p) v(xfront.p1n) v(xfront.p2p) v(xfront.p2n) v(xfront.p3p) v(xfront.p3n)

.control
set wr_singlescale
set wr_vecnames
* A 5 ps step limit reads the same figures as 2 ps (within 0.1 mV/V and 0.1 deg at tt) in 12 % less CPU.
tran 1p 3.3n 0 5p
let clock = v(clkp) - v(clkn)
let level = 2 * (v(srcp) - v(mid))
let dither = 2 * (v(mid) - v(cm))
let latch = v(cmp) - v(cmn)
let p0 = v(xfront.p0p) - v(xfront.p0n)
let p1 = v(xfront.p1p) - v(xfront.p1n)
let p2 = v(xfront.p2p) - v(xfront.p2n)
let p3 = v(xfront.p3p) - v(xfront.p3n)
wrdata supply.txt v(vcc) clock level dither latch p0 p1 p2 p3
.endc
.end
