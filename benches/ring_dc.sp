ring_dc: efold_interp crossings, folders A and B as quadrature currents into their loads
vcc vcc 0 {vdd}

* vx stands for the converter input Vid; A = -cos and B = -sin over a 400 mV period,
* so A crosses at -300, -100, 100, 300 mV and B at 0, +-200, +-400 mV. The sweep stops
* at +-420 mV, because real folders saturate there and the sines would cross again.
vx x 0 0
rlap vcc ap 380
rlan vcc an 380
rlbp vcc bp 380
rlbn vcc bn 380
bap ap 0 i=0.8m+0.4m*cos(pi*v(x)/0.2)
ban an 0 i=0.8m-0.4m*cos(pi*v(x)/0.2)
bbp bp 0 i=0.8m+0.4m*sin(pi*v(x)/0.2)
bbn bn 0 i=0.8m-0.4m*sin(pi*v(x)/0.2)

xdut ap an bp bn f0p f0n f1p f1n f2p f2n f3p f3n 0 efold_interp

.control
save f0p f0n f1p f1n f2p f2n f3p f3n
dc vx -0.42 0.42 0.001
let f0 = v(f0p) - v(f0n)
let f1 = v(f1p) - v(f1n)
let f2 = v(f2p) - v(f2n)
let f3 = v(f3p) - v(f3n)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ring_dc.txt f0 f1 f2 f3
.endc
.end
