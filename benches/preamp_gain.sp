preamp_gain: efold_preamp differential gain, driven like a ring tap
vcc vcc 0 {vdd}

* IREF: host bandgap over rppd, ideal mirror into the pin, as in the converter benches.
* The tail then tracks the load resistors over the rppd corners, as it does in the converter.
vbg bg 0 1.2
xrref bg bgs 0 rppd w=1u l=46.4u
vsense bgs 0 0
fref vcc iref vsense 1
.include cells/efold_bias.spice
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

* ring tap: L0 common mode, about 400 ohm a side
vcm cm 0 {vdd-0.3}
vdp sp cm 0 ac 0.5
vdn cm sn 0 ac 0.5
rsp sp inp 400
rsn sn inn 400

xdut inp inn outp outn nb vcc 0 efold_preamp

* master latch input and 80 um of wire, a side
clp outp 0 23f
cln outn 0 23f

.control
save outp outn inp inn vcc
op
let out_cm = (v(outp) + v(outn)) / 2
let drop_v = v(vcc) - out_cm
echo "load_drop_v = $&drop_v"
ac dec 20 1meg 100g
let gain_v = mag(v(outp) - v(outn))
meas ac gain find gain_v at=10meg
let pin_gain_v = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac pin_gain find pin_gain_v at=10meg
let corner_v = gain / sqrt(2)
meas ac f3db when gain_v=corner_v fall=1
let f3db_ghz = f3db / 1e9
echo "f3db_ghz = $&f3db_ghz"
.endc
.end
