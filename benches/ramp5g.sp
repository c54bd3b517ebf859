* errfreefold: full-scale ramp at 5 GS/s (the stretch rate), then over-range steps
.include cells/efold_front.spice
.include cells/efold_back.spice
.include cells/efold_top.spice

* supply and reference: host bandgap over an rppd resistor, ideal mirror into IREF
vcc vcc 0 {vdd}
vbg bandgap 0 1.2
xrref bandgap sense 0 rppd w=1u l=46.4u
vsense sense 0 0
vhost host 0 {vdd}
fref host iref vsense 1

* clock, 5 GHz, 25 ps 20-80 edges, 50 ohm a side; rising edge n at 121 ps + n x 200 ps
vclkp clksp 0 pulse({vdd-0.45} {vdd-0.15} 100p 42p 42p 58p 200p)
vclkn clksn 0 pulse({vdd-0.15} {vdd-0.45} 100p 42p 42p 58p 200p)
rclkp clksp clkp 50
rclkn clksn clkn 50

* input: -480 to +480 mV over edges 4 to 83, then steps to +-800 mV, each 10 ps after a falling CLKP edge
vcm cm 0 {vdd-1.3}
vsrcp srcp cm pwl(0 -0.24 0.921n -0.24 16.721n 0.24 16.831n 0.24 16.851n 0.4 17.231n 0.4 17.251n -0.4
+ 17.631n -0.4 17.651n 0.4 17.831n 0.4 17.851n 0.3 18.031n 0.3 18.051n -0.3 18.231n -0.3 18.251n 0 19.3n 0)
vsrcn srcn cm pwl(0 0.24 0.921n 0.24 16.721n -0.24 16.831n -0.24 16.851n -0.4 17.231n -0.4 17.251n 0.4
+ 17.631n 0.4 17.651n -0.4 17.831n -0.4 17.851n -0.3 18.031n -0.3 18.051n 0.3 18.231n 0.3 18.251n 0 19.3n 0)
rsrcp srcp vinp 50
rsrcn srcn vinn 50

.nodeset v(iref)=1.06 v(xadc.nb)=1.06 v(xadc.nbq)=1.06
xadc vinp vinn clkp clkn iref d3p d3n d2p d2n d1p d1n d0p d0n otrp otrn vcc 0 efold_top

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

.save v(clkp) v(clkn) v(srcp) v(srcn) v(d3p) v(d3n) v(d2p) v(d2n) v(d1p) v(d1n) v(d0p) v(d0n) v(otrp) v(otrn) i(vcc)

* a 4 ps step limit, as in the ramp bench
.control
tran 1p 19.3n 0 4p
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(clkp) v(clkn) v(srcp) v(srcn) v(d3p) v(d3n) v(d2p) v(d2n) v(d1p) v(d1n) v(d0p) v(d0n) v(otrp) v(otrn)
.endc

* Vce of every npn13G2, after the transient
.include build/probes/efold_top.vce.inc
.end
