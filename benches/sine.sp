* errfreefold: coherent sine at 4 GS/s, -0.5 dBFS, cycles/128 of the clock (17: 531.25 MHz, 61: 1906.25 MHz)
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

* input: 377.6 mV differential peak (-0.5 dBFS of 400 mV), 50 ohm a side
* The phase, in degrees, keeps the samples off the sine's zero crossings.
.param cycles=17
vcm cm 0 {vdd-1.3}
vsrcp srcp cm sin(0 0.1888 {cycles*31.25meg} 0 0 {cycles})
vsrcn srcn cm sin(0 -0.1888 {cycles*31.25meg} 0 0 {cycles})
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

.save v(clkp) v(clkn) v(srcp) v(srcn) v(d3p) v(d3n) v(d2p) v(d2n) v(d1p) v(d1n) v(d0p) v(d0n) v(otrp) v(otrn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 34.2n 0 2p
wrdata sine.txt v(clkp) v(clkn) v(srcp) v(srcn) v(d3p) v(d3n) v(d2p) v(d2n) v(d1p) v(d1n) v(d0p) v(d0n) v(otrp) v(otrn)
.endc
.end
