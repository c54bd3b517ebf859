* efold_th track-mode bandwidth
vcc vcc 0 {vdd}
vith vcc vccth 0

* IREF: host bandgap over rppd, ideal mirror
vbg bg 0 1.2
xrref bg bgs 0 rppd w=1u l=46.4u
vsense bgs 0 0
fref vcc iref vsense 1
xbias iref nb vcas vcasf vcc 0 efold_bias

* clock held in track at L1, 50 ohm per side
xqdiode vcc vcc clkhigh 0 npn13G2 Nx=2
idiode clkhigh 0 1m
vthp clkhigh thpsrc 0.3
vthn clkhigh thnsrc 0
rthp thpsrc thp 50
rthn thnsrc thn 50

* input, common mode VCC - 1.3 V, 50 ohm per side
vcm cm 0 {vdd-1.3}
vdp sp cm 0 ac 0.5
vdn cm sn 0 ac 0.5
rsp sp vinp 50
rsn sn vinn 50

xdut vinp vinn thp thn outp outn nb vcas vccth 0 efold_th

* load: the folders with their ring, and 20 fF a side standing in for the
* coarse offset generator inputs
xfold outp outn ap an bp bn nb vcasf vcc 0 efold_fold
xring ap an bp bn f0p f0n f1p f1n f2p f2n f3p f3n 0 efold_interp
xccoarsep outp 0 cap_cmim w=3.6u l=3.6u
xccoarsen outn 0 cap_cmim w=3.6u l=3.6u

.control
save outp outn vith#branch vthp#branch vthn#branch
op
let idd_ma = 1e3 * vith#branch
let iclk_ma = 1e3 * (vthp#branch + vthn#branch)
print idd_ma iclk_ma
ac dec 50 10meg 100g
let gain = db(v(outp) - v(outn))
meas ac dc_db find gain at=10meg
meas ac max_db max gain
let half_power = dc_db - 3
meas ac f3db when gain=half_power fall=last
let dc_gain = 10^(dc_db/20)
let f3db_ghz = f3db / 1e9
let peaking_db = max_db - dc_db
print dc_gain f3db_ghz peaking_db
.endc
.end
