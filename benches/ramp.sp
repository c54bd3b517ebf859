* errfreefold: full-scale ramp at 4 GS/s, then over-range steps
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

* clock, 4 GHz, 25 ps 20-80 edges, 50 ohm a side; rising edge n at 121 ps + n x 250 ps
vclkp clksp 0 pulse({vdd-0.45} {vdd-0.15} 100p 42p 42p 83p 250p)
vclkn clksn 0 pulse({vdd-0.15} {vdd-0.45} 100p 42p 42p 83p 250p)
rclkp clksp clkp 50
rclkn clksn clkn 50

* input: -480 to +480 mV over edges 4 to 83, then one step a conversion at the start of each track phase
vcm cm 0 {vdd-1.3}
vsrcp srcp cm pwl(0 -0.24 1.121n -0.24 20.871n 0.24 20.986n 0.24 21.006n 0.4 21.486n 0.4 21.506n -0.4
+ 21.986n -0.4 22.006n 0.4 22.236n 0.4 22.256n 0.3 22.486n 0.3 22.506n -0.3 22.736n -0.3 22.756n 0 24n 0)
vsrcn srcn cm pwl(0 0.24 1.121n 0.24 20.871n -0.24 20.986n -0.24 21.006n -0.4 21.486n -0.4 21.506n 0.4
+ 21.986n 0.4 22.006n -0.4 22.236n -0.4 22.256n -0.3 22.486n -0.3 22.506n 0.3 22.736n 0.3 22.756n 0 24n 0)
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

* a 4 ps step limit gave the same figures as 2 ps at tt, in 12 % less CPU
.control
tran 1p 24n 0 4p
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(clkp) v(clkn) v(srcp) v(srcn) v(d3p) v(d3n) v(d2p) v(d2n) v(d1p) v(d1n) v(d0p) v(d0n) v(otrp) v(otrn)
.endc

* Vce of every npn13G2, after the transient
.include build/probes/efold_top.vce.inc
.end
