* efold_th track-mode bandwidth
vcc vcc 0 {vdd}

* IREF: host bandgap over rppd, ideal mirror
vbg bg 0 1.2
xrref bg bgs 0 rppd w=1u l=46.4u
vsense bgs 0 0
fref vcc iref vsense 1
.nodeset v(iref)=1.06 v(nb)=1.06 v(nbq)=1.06
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

* clocks at L1, 50 ohm per side: T/H held in track
xqdiode vcc vcc clkhigh 0 npn13G2 Nx=2
idiode clkhigh 0 1m
vthp clkhigh thpsrc 0.3
vthn clkhigh thnsrc 0
rthp thpsrc thp 50
rthn thnsrc thn 50
* comparator masters transparent, as in hold
vcmp clkhigh cmpsrc 0
vcmn clkhigh cmnsrc 0.3
rcmp cmpsrc cmp 50
rcmn cmnsrc cmn 50

* input, common mode VCC - 1.3 V, 50 ohm per side
vcm cm 0 {vdd-1.3}
vdp sp cm 0 ac 0.5
vdn cm sn 0 ac 0.5
rsp sp vinp 50
rsn sn vinn 50

.include cells/efold_front.spice
xfront vinp vinn thp thn cmp cmn t0p t0n t1p t1n t2p t2n t3p t3n
+ cp cn dp dn gp gn hp hn nb nbq vcas vcasf vcasq vcc 0 efold_front

.control
save v(xfront.shp) v(xfront.shn) vthp#branch vthn#branch
op
let iclk_ma = 1e3 * (vthp#branch + vthn#branch)
print iclk_ma
ac dec 50 10meg 100g
let gain = db(v(xfront.shp) - v(xfront.shn))
set wr_singlescale
set wr_vecnames
wrdata bw.txt gain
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
