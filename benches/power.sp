* errfreefold: supply power while converting a full-scale 531.25 MHz sine, averaged over 4 ns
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

* clock, 4 GHz, 25 ps 20-80 edges, 50 ohm a side
vclkp clksp 0 pulse({vdd-0.45} {vdd-0.15} 100p 42p 42p 83p 250p)
vclkn clksn 0 pulse({vdd-0.15} {vdd-0.45} 100p 42p 42p 83p 250p)
rclkp clksp clkp 50
rclkn clksn clkn 50

* input: 400 mV differential peak, 50 ohm a side
vcm cm 0 {vdd-1.3}
vsrcp srcp cm sin(0 0.2 531.25meg)
vsrcn srcn cm sin(0 -0.2 531.25meg)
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

.save i(vcc) v(vcc)

.control
tran 1p 5n 0 2p
let supply = -i(vcc)*1e3
let power = -i(vcc)*v(vcc)*1e3
* the first nanosecond is power-up
meas tran supply_ma avg supply from=1n to=5n
meas tran power_mw avg power from=1n to=5n
.endc
.end
