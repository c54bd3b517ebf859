fold_dc: folders A and B alone, swept at DC from a T/H-like source into a ring-like load

vcc vcc 0 {vdd}

* IREF: host bandgap over rppd, ideal mirror into the pin, as in the converter benches
vbg bg 0 1.2
xrref bg bgs 0 rppd w=1u l=46.4u
vsense bgs 0 0
fref vcc iref vsense 1
.include cells/efold_bias.spice
.include cells/efold_lsink.spice
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

* T/H output stand-in: VCC - 0.3 V common mode, gain 0.75, 200 ohm a side like its loads
vid vid 0 0
bthp thp 0 v=v(vcc)-0.3+0.375*v(vid)
bthn thn 0 v=v(vcc)-0.3-0.375*v(vid)
rthp thp inp 200
rthn thn inn 200

xdut inp inn ap an bp bn nb sp sn vcasf vcasq vcc 0 efold_fold
xlsink sp sn nbq 0 efold_lsink

* ring stand-in: the eight 600 ohm segments of efold_interp, without its taps
xr0 ap f2p 0 rppd w=2u l=4.35u
xr1 f2p bp 0 rppd w=2u l=4.35u
xr2 bp f0n 0 rppd w=2u l=4.35u
xr3 f0n an 0 rppd w=2u l=4.35u
xr4 an f2n 0 rppd w=2u l=4.35u
xr5 f2n bn 0 rppd w=2u l=4.35u
xr6 bn f0p 0 rppd w=2u l=4.35u
xr7 f0p ap 0 rppd w=2u l=4.35u

.control
save vid ap an bp bn
dc vid -0.48 0.48 0.001
let a = v(ap) - v(an)
let b = v(bp) - v(bn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata fold_dc.txt a b
.endc
.end
