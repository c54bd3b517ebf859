fine_dc: folders, ring and fine preamps swept at DC

* supplies, one source a block for its current
vcc vcc 0 {vdd}
vifold vcc vccfold 0
vipre vcc vccpre 0

* IREF: host bandgap over rppd, ideal mirror into the pin
vbg bg 0 1.2
xrref bg bgs 0 rppd w=1u l=46.4u
vsense bgs 0 0
fref vcc iref vsense 1
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

* T/H output stand-in: VCC - 0.3 V common mode, gain 0.75, 100 ohm a side
vid vid 0 0
bthp thp 0 v=v(vcc)-0.3+0.375*v(vid)
bthn thn 0 v=v(vcc)-0.3-0.375*v(vid)
rthp thp inp 100
rthn thn inn 100

* folders, ring and four fine preamps
xfold inp inn ap an bp bn nb sp sn vcasf vcasq vccfold 0 efold_fold
xlsink sp sn nbq 0 efold_lsink
xring ap an bp bn f0p f0n f1p f1n f2p f2n f3p f3n 0 efold_interp
xpre0 f0p f0n o0p o0n nb vccpre 0 efold_preamp
xpre1 f1p f1n o1p o1n nb vccpre 0 efold_preamp
xpre2 f2p f2n o2p o2n nb vccpre 0 efold_preamp
xpre3 f3p f3n o3p o3n nb vccpre 0 efold_preamp

* comparator latch stand-in, 15 fF a side
cl0p o0p 0 15f
cl0n o0n 0 15f
cl1p o1p 0 15f
cl1n o1n 0 15f
cl2p o2p 0 15f
cl2n o2n 0 15f
cl3p o3p 0 15f
cl3n o3n 0 15f

.control
save vid inp inn f0p f0n f1p f1n f2p f2n f3p f3n o0p o0n o1p o1n o2p o2n o3p o3n vifold#branch vipre#branch vcc#branch
op
let fold_ma = 1000*vifold#branch
let preamp_ma = 250*vipre#branch
echo "fold_current_ma = $&fold_ma"
echo "preamp_current_ma = $&preamp_ma"

dc vid -0.48 0.48 0.001
let in = v(inp)-v(inn)
let f0 = v(f0p)-v(f0n)
let f1 = v(f1p)-v(f1n)
let f2 = v(f2p)-v(f2n)
let f3 = v(f3p)-v(f3n)
let t0 = v(o0p)-v(o0n)
let t1 = v(o1p)-v(o1n)
let t2 = v(o2p)-v(o2n)
let t3 = v(o3p)-v(o3n)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata fine_dc.txt in f0 f1 f2 f3 t0 t1 t2 t3
.endc
.end
