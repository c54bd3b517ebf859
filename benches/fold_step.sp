fold_step: small steps through the folders, ring and fine preamps

vcc vcc 0 {vdd}

* IREF: host bandgap over rppd, ideal mirror into the pin
vbg bg 0 1.2
xrref bg bgs 0 rppd w=1u l=46.4u
vsense bgs 0 0
fref vcc iref vsense 1
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

* 10 mV steps in Vid with 25 ps edges, each centred on one crossing: T1 at +100 mV
* (0.5 ns), T3 at 0 mV (1.5 ns) and T0 at +50 mV (2.5 ns)
vid vid 0 pwl(0 0.095 0.5n 0.095 0.525n 0.105 1.0n 0.105 1.2n -0.005 1.5n -0.005 1.525n 0.005
+ 2.0n 0.005 2.2n 0.045 2.5n 0.045 2.525n 0.055 3.5n 0.055)

* T/H output stand-in: VCC - 0.3 V common mode, gain 0.75, 100 ohm a side
bthp thp 0 v=v(vcc)-0.3+0.375*v(vid)
bthn thn 0 v=v(vcc)-0.3-0.375*v(vid)
rthp thp inp 100
rthn thn inn 100

* folders, ring and four fine preamps
xfold inp inn ap an bp bn nb sp sn vcasf vcasq vcc 0 efold_fold
xlsink sp sn nbq 0 efold_lsink
xring ap an bp bn f0p f0n f1p f1n f2p f2n f3p f3n 0 efold_interp
xpre0 f0p f0n o0p o0n nb vcc 0 efold_preamp
xpre1 f1p f1n o1p o1n nb vcc 0 efold_preamp
xpre2 f2p f2n o2p o2n nb vcc 0 efold_preamp
xpre3 f3p f3n o3p o3n nb vcc 0 efold_preamp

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
save inp inn ap an bp bn f0p f0n o0p o0n o1p o1n o3p o3n
tran 0.5p 3.5n 0 1p
let in = v(inp)-v(inn)
let fa = v(ap)-v(an)
let fb = v(bp)-v(bn)
let f0 = v(f0p)-v(f0n)
let t0 = v(o0p)-v(o0n)
let t1 = v(o1p)-v(o1n)
let t3 = v(o3p)-v(o3n)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata fold_step.txt in fa fb f0 t0 t1 t3
.endc
.end
