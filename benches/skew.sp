* errfreefold: ENOB near 1.9 GHz against the skew of the comparator clock tree behind the T/H tree
.include cells/efold_front.spice
.include cells/efold_back.spice

* supply and reference: host bandgap over an rppd resistor, ideal mirror into IREF
vcc vcc 0 {vdd}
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
* the same clock, delta later, for the comparator and flip-flop tree (delta from the run's parameters)
vclkdp clkdsp 0 pulse({vdd-0.45} {vdd-0.15} {100p+delta} 42p 42p 83p 250p)
vclkdn clkdsn 0 pulse({vdd-0.15} {vdd-0.45} {100p+delta} 42p 42p 83p 250p)
rclkdp clkdsp clkdp 50
rclkdn clkdsn clkdn 50

* input: 377.6 mV differential peak (-0.5 dBFS of 400 mV) at 1906.25 MHz (61/128), 50 ohm a side
vcm cm 0 {vdd-1.3}
vsrcp srcp cm sin(0 0.1888 1906.25meg 0 0 61)
vsrcn srcn cm sin(0 -0.1888 1906.25meg 0 0 61)
rsrcp srcp vinp 50
rsrcn srcn vinn 50

* the converter as efold_top builds it, with the clock tree split in two
.nodeset v(iref)=1.06 v(nb)=1.06 v(nbq)=1.06
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias
* two clock trees: the first clocks the T/H only, the second, fed the clock delta later,
* clocks the comparators and the output flip-flops
xclkth clkp clkn thp thn cmx cmy ofx ofy nb vcc 0 efold_clk
xclkcm clkdp clkdn thx thy cmp cmn ofp ofn nb vcc 0 efold_clk
xfront vinp vinn thp thn cmp cmn t0p t0n t1p t1n t2p t2n t3p t3n
+ cp cn dp dn gp gn hp hn nb nbq vcas vcasf vcasq vcc 0 efold_front
xback t0p t0n t1p t1n t2p t2n t3p t3n cp cn dp dn gp gn hp hn ofp ofn
+ d3p d3n d2p d2n d1p d1n d0p d0n otrp otrn nb vcc 0 efold_back

* pin loads
cd3p d3p 0 50f
cd3n d3n 0 50f
cd2p d2p 0 50f
cd2n d2n 0 50f
cd1p d1p 0 50f
cd1n d1n 0 50f
cd0p d0p 0 50f
cd0n d0n 0 50f
cotrp otrp 0 50f
cotrn otrn 0 50f

.csparam skew_delta={delta}

.save v(clkp) v(clkn) v(srcp) v(srcn) v(d3p) v(d3n) v(d2p) v(d2n) v(d1p) v(d1n) v(d0p) v(d0n) v(otrp) v(otrn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 34.2n 0 2p
wrdata skew.txt v(clkp) v(clkn) v(srcp) v(srcn) v(d3p) v(d3n) v(d2p) v(d2n) v(d1p) v(d1n) v(d0p) v(d0n) v(otrp) v(otrn)
let skew_ps = skew_delta * 1e12
echo "delta_ps = $&skew_ps"
.endc
.end
