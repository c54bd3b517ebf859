* efold_th full-scale step and settling
vcc vcc 0 {vdd}

* IREF: host bandgap over rppd, ideal mirror
vbg bg 0 1.2
xrref bg bgs 0 rppd w=1u l=46.4u
vsense bgs 0 0
fref vcc iref vsense 1
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

* 4 GHz clock at L1, 25 ps edges through 50 ohm
* hold (thp high) runs from 112.5 ps + k x 250 ps for 125 ps, edge midpoints
xqdiode vcc vcc clkhigh 0 npn13G2 Nx=2
idiode clkhigh 0 1m
vthp clkhigh thpsrc pulse(0.3 0 100p 25p 25p 100p 250p)
vthn clkhigh thnsrc pulse(0 0.3 100p 25p 25p 100p 250p)
rthp thpsrc thp 50
rthn thnsrc thn 50

* -FS to +FS step at 640 ps, inside the third hold phase
vcm cm 0 {vdd-1.3}
vdp sp cm pwl(0 -0.2 640p -0.2 665p 0.2)
vdn cm sn pwl(0 -0.2 640p -0.2 665p 0.2)
rsp sp vinp 50
rsn sn vinn 50

xdut vinp vinn thp thn outp outn nb nbq vcas vcc 0 efold_th

* load: the folders with their ring, and 20 fF a side standing in for the
* coarse offset generator inputs
xfold outp outn ap an bp bn nb sp sn vcasf vcasq vcc 0 efold_fold
xlsink sp sn nbq 0 efold_lsink
xring ap an bp bn f0p f0n f1p f1n f2p f2n f3p f3n 0 efold_interp
xccoarsep outp 0 cap_cmim w=3.6u l=3.6u
xccoarsen outn 0 cap_cmim w=3.6u l=3.6u

.control
save outp outn
tran 0.5p 1.8n 0 0.5p
let held = v(outp) - v(outn)

* End of hold is the track edge midpoint, where the comparators latch.
* The old value is read at the end of the second hold (487.5 ps), the
* new one at 987.5 ps, and the final one three periods later.
meas tran before find held at=487.5p
meas tran after find held at=987.5p
meas tran final find held at=1737.5p
let swing = final - before
let settled_fraction = (after - before) / swing
let settle_error_lsb = abs(final - after) / 0.0375

* Time constant from the 10 % and 1 % error crossings after the track edge
let level10 = before + 0.9 * swing
let level1 = before + 0.99 * swing
meas tran cross10 when held=level10 rise=1 td=737.5p
meas tran cross1 when held=level1 rise=1 td=737.5p
let settle_tau_ps = (cross1 - cross10) / ln(10) * 1e12
print settled_fraction settle_error_lsb settle_tau_ps
.endc
.end
