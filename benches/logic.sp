* errfreefold logic bench: encoder, MSB gate, clamp and output flip-flops at 4 GHz

* supply, with the encoder on its own meter
vcc vcc 0 {vdd}
venc vcc vcce 0

* bias, host bandgap over rppd into an ideal mirror
vbg bg 0 1.2
xrref bg bgs 0 rppd w=1u l=46.4u
vsense bgs 0 0
fref vcc iref vsense 1
xb iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

* output flip-flop clock at L1, in phase with CLKP, 50 ohm per side
vofp ofps vcc pulse(-0.85 -1.15 105p 40p 40p 85p 250p)
vofn ofns vcc pulse(-1.15 -0.85 105p 40p 40p 85p 250p)
rofp ofps ofp 50
rofn ofns ofn 50

* comparator slave outputs, 600 ohm like a latch load
rt0p t0ps t0p 600
rt0n t0ns t0n 600
rt1p t1ps t1p 600
rt1n t1ns t1n 600
rt2p t2ps t2p 600
rt2n t2ns t2n 600
rt3p t3ps t3p 600
rt3n t3ns t3n 600
rcp cps cp 600
rcn cns cn 600
rdp dps dp 600
rdn dns dn 600
rgp gps gp 600
rgn gns gn 600
rhp hps hp 600
rhn hns hn 600

* device under test, with its clock and pin wire loads
.include cells/efold_back.spice
xback t0p t0n t1p t1n t2p t2n t3p t3n cp cn dp dn gp gn hp hn ofp ofn
+ d3p d3n d2p d2n d1p d1n d0p d0n otrp otrn nb vcce 0 efold_back

* output pins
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

* setup probe
* A transparent latch behind an AND gate, loaded by a second latch as in the
* output flip-flops. Its D-to-Q delay bounds the setup time from above, because
* a master whose output has crossed before the clock falls regenerates to the new value.
vlhp lhps vcc -0.85
vlhn lhns vcc -1.15
rlhp lhps lhp 50
rlhn lhns lhn 50
vpap paps vcc pwl(0 -0.3 990p -0.3 1010p 0 1490p 0 1510p -0.3 1990p -0.3 2010p 0 2490p 0 2510p -0.3)
vpan pans vcc pwl(0 0 990p 0 1010p -0.3 1490p -0.3 1510p 0 1990p 0 2010p -0.3 2490p -0.3 2510p 0)
rpap paps pap 600
rpan pans pan 600
xpg pap pan lhp lhn pyp pyn nb vcc 0 efold_and
xpm pyp pyn lhp lhn pqp pqn nb vcc 0 efold_latch
xps pqp pqn lhp lhn psp psn nb vcc 0 efold_latch
cpsp psp 0 50f
cpsn psn 0 50f

* Start the slaves in a known state and seed the bias line. Without the
* nodeset the operating point falls into NaN self-heating and fails.
.nodeset v(nb)=1.06 v(iref)=1.06 v(nbq)=1.06
.ic v(d3p)={vdd-0.3} v(d3n)={vdd} v(d2p)={vdd-0.3} v(d2n)={vdd}
.ic v(d1p)={vdd-0.3} v(d1n)={vdd} v(d0p)={vdd-0.3} v(d0n)={vdd}
.ic v(otrp)={vdd-0.3} v(otrn)={vdd}

* comparator words
vt0p t0ps vcc pwl(
+ 0p -0.3 378.5p -0.3 411.5p 0 1378.5p 0 1411.5p -0.3 2378.5p -0.3
+ 2411.5p 0 3378.5p 0 3411.5p -0.3 6628.5p -0.3 6661.5p 0 6878.5p 0
+ 6911.5p -0.3 7128.5p -0.3 7161.5p 0 7378.5p 0 7411.5p -0.3 7628.5p -0.3
+ 7661.5p 0 8628.5p 0 8661.5p -0.3 8878.5p -0.3 8911.5p 0 9128.5p 0
+ 9161.5p -0.3 9378.5p -0.3 9411.5p 0 9628.5p 0 9661.5p -0.3
+ )
vt0n t0ns vcc pwl(
+ 0p 0 378.5p 0 411.5p -0.3 1378.5p -0.3 1411.5p 0 2378.5p 0
+ 2411.5p -0.3 3378.5p -0.3 3411.5p 0 6628.5p 0 6661.5p -0.3 6878.5p -0.3
+ 6911.5p 0 7128.5p 0 7161.5p -0.3 7378.5p -0.3 7411.5p 0 7628.5p 0
+ 7661.5p -0.3 8628.5p -0.3 8661.5p 0 8878.5p 0 8911.5p -0.3 9128.5p -0.3
+ 9161.5p 0 9378.5p 0 9411.5p -0.3 9628.5p -0.3 9661.5p 0
+ )
vt1p t1ps vcc pwl(
+ 0p -0.3 628.5p -0.3 661.5p 0 1628.5p 0 1661.5p -0.3 2628.5p -0.3
+ 2661.5p 0 3628.5p 0 3661.5p -0.3 7128.5p -0.3 7161.5p 0 9128.5p 0
+ 9161.5p -0.3
+ )
vt1n t1ns vcc pwl(
+ 0p 0 628.5p 0 661.5p -0.3 1628.5p -0.3 1661.5p 0 2628.5p 0
+ 2661.5p -0.3 3628.5p -0.3 3661.5p 0 7128.5p 0 7161.5p -0.3 9128.5p -0.3
+ 9161.5p 0
+ )
vt2p t2ps vcc pwl(
+ 0p -0.3 878.5p -0.3 911.5p 0 1878.5p 0 1911.5p -0.3 2878.5p -0.3
+ 2911.5p 0 3878.5p 0 3911.5p -0.3 6878.5p -0.3 6911.5p 0 7128.5p 0
+ 7161.5p -0.3 7378.5p -0.3 7411.5p 0 8878.5p 0 8911.5p -0.3 9128.5p -0.3
+ 9161.5p 0 9378.5p 0 9411.5p -0.3
+ )
vt2n t2ns vcc pwl(
+ 0p 0 878.5p 0 911.5p -0.3 1878.5p -0.3 1911.5p 0 2878.5p 0
+ 2911.5p -0.3 3878.5p -0.3 3911.5p 0 6878.5p 0 6911.5p -0.3 7128.5p -0.3
+ 7161.5p 0 7378.5p 0 7411.5p -0.3 8878.5p -0.3 8911.5p 0 9128.5p 0
+ 9161.5p -0.3 9378.5p -0.3 9411.5p 0
+ )
vt3p t3ps vcc pwl(
+ 0p -0.3 1128.5p -0.3 1161.5p 0 2128.5p 0 2161.5p -0.3 3128.5p -0.3
+ 3161.5p 0 4128.5p 0 4161.5p -0.3 4378.5p -0.3 4411.5p 0 4628.5p 0
+ 4661.5p -0.3 5128.5p -0.3 5161.5p 0 5628.5p 0 5661.5p -0.3 5878.5p -0.3
+ 5911.5p 0 6128.5p 0 6161.5p -0.3 6378.5p -0.3 6411.5p 0 6628.5p 0
+ 6661.5p -0.3 6878.5p -0.3 6911.5p 0 7128.5p 0 7161.5p -0.3 7378.5p -0.3
+ 7411.5p 0 7628.5p 0 7661.5p -0.3 7878.5p -0.3 7911.5p 0 8378.5p 0
+ 8411.5p -0.3 8628.5p -0.3 8661.5p 0 8878.5p 0 8911.5p -0.3 9128.5p -0.3
+ 9161.5p 0 9378.5p 0 9411.5p -0.3 9628.5p -0.3 9661.5p 0 9878.5p 0
+ 9911.5p -0.3 10378.5p -0.3 10411.5p 0
+ )
vt3n t3ns vcc pwl(
+ 0p 0 1128.5p 0 1161.5p -0.3 2128.5p -0.3 2161.5p 0 3128.5p 0
+ 3161.5p -0.3 4128.5p -0.3 4161.5p 0 4378.5p 0 4411.5p -0.3 4628.5p -0.3
+ 4661.5p 0 5128.5p 0 5161.5p -0.3 5628.5p -0.3 5661.5p 0 5878.5p 0
+ 5911.5p -0.3 6128.5p -0.3 6161.5p 0 6378.5p 0 6411.5p -0.3 6628.5p -0.3
+ 6661.5p 0 6878.5p 0 6911.5p -0.3 7128.5p -0.3 7161.5p 0 7378.5p 0
+ 7411.5p -0.3 7628.5p -0.3 7661.5p 0 7878.5p 0 7911.5p -0.3 8378.5p -0.3
+ 8411.5p 0 8628.5p 0 8661.5p -0.3 8878.5p -0.3 8911.5p 0 9128.5p 0
+ 9161.5p -0.3 9378.5p -0.3 9411.5p 0 9628.5p 0 9661.5p -0.3 9878.5p -0.3
+ 9911.5p 0 10378.5p 0 10411.5p -0.3
+ )
vcp cps vcc pwl(
+ 0p -0.3 2628.5p -0.3 2661.5p 0 4128.5p 0 4161.5p -0.3 4378.5p -0.3
+ 4411.5p 0 4878.5p 0 4911.5p -0.3 5378.5p -0.3 5411.5p 0 5628.5p 0
+ 5661.5p -0.3 6378.5p -0.3 6411.5p 0 6628.5p 0 6661.5p -0.3 6878.5p -0.3
+ 6911.5p 0 7128.5p 0 7161.5p -0.3 7378.5p -0.3 7411.5p 0 7628.5p 0
+ 7661.5p -0.3 7878.5p -0.3 7911.5p 0 8128.5p 0 8161.5p -0.3 9378.5p -0.3
+ 9411.5p 0 9628.5p 0 9661.5p -0.3 9878.5p -0.3 9911.5p 0 10378.5p 0
+ 10411.5p -0.3
+ )
vcn cns vcc pwl(
+ 0p 0 2628.5p 0 2661.5p -0.3 4128.5p -0.3 4161.5p 0 4378.5p 0
+ 4411.5p -0.3 4878.5p -0.3 4911.5p 0 5378.5p 0 5411.5p -0.3 5628.5p -0.3
+ 5661.5p 0 6378.5p 0 6411.5p -0.3 6628.5p -0.3 6661.5p 0 6878.5p 0
+ 6911.5p -0.3 7128.5p -0.3 7161.5p 0 7378.5p 0 7411.5p -0.3 7628.5p -0.3
+ 7661.5p 0 7878.5p 0 7911.5p -0.3 8128.5p -0.3 8161.5p 0 9378.5p 0
+ 9411.5p -0.3 9628.5p -0.3 9661.5p 0 9878.5p 0 9911.5p -0.3 10378.5p -0.3
+ 10411.5p 0
+ )
vdp dps vcc pwl(
+ 0p 0 128.5p 0 161.5p -0.3 1628.5p -0.3 1661.5p 0 4128.5p 0
+ 4161.5p -0.3 4378.5p -0.3 4411.5p 0 4878.5p 0 4911.5p -0.3 5378.5p -0.3
+ 5411.5p 0 6128.5p 0 6161.5p -0.3 6378.5p -0.3 6411.5p 0 6628.5p 0
+ 6661.5p -0.3 6878.5p -0.3 6911.5p 0 7128.5p 0 7161.5p -0.3 7378.5p -0.3
+ 7411.5p 0 7628.5p 0 7661.5p -0.3 7878.5p -0.3 7911.5p 0 9128.5p 0
+ 9161.5p -0.3 9378.5p -0.3 9411.5p 0 9628.5p 0 9661.5p -0.3 9878.5p -0.3
+ 9911.5p 0 10378.5p 0 10411.5p -0.3
+ )
vdn dns vcc pwl(
+ 0p -0.3 128.5p -0.3 161.5p 0 1628.5p 0 1661.5p -0.3 4128.5p -0.3
+ 4161.5p 0 4378.5p 0 4411.5p -0.3 4878.5p -0.3 4911.5p 0 5378.5p 0
+ 5411.5p -0.3 6128.5p -0.3 6161.5p 0 6378.5p 0 6411.5p -0.3 6628.5p -0.3
+ 6661.5p 0 6878.5p 0 6911.5p -0.3 7128.5p -0.3 7161.5p 0 7378.5p 0
+ 7411.5p -0.3 7628.5p -0.3 7661.5p 0 7878.5p 0 7911.5p -0.3 9128.5p -0.3
+ 9161.5p 0 9378.5p 0 9411.5p -0.3 9628.5p -0.3 9661.5p 0 9878.5p 0
+ 9911.5p -0.3 10378.5p -0.3 10411.5p 0
+ )
vgp gps vcc pwl(
+ 0p -0.3 3628.5p -0.3 3661.5p 0 4128.5p 0 4161.5p -0.3 4378.5p -0.3
+ 4411.5p 0 4878.5p 0 4911.5p -0.3 5378.5p -0.3 5411.5p 0 5628.5p 0
+ 5661.5p -0.3 7378.5p -0.3 7411.5p 0 7628.5p 0 7661.5p -0.3 7878.5p -0.3
+ 7911.5p 0 8128.5p 0 8161.5p -0.3 10128.5p -0.3 10161.5p 0 10378.5p 0
+ 10411.5p -0.3
+ )
vgn gns vcc pwl(
+ 0p 0 3628.5p 0 3661.5p -0.3 4128.5p -0.3 4161.5p 0 4378.5p 0
+ 4411.5p -0.3 4878.5p -0.3 4911.5p 0 5378.5p 0 5411.5p -0.3 5628.5p -0.3
+ 5661.5p 0 7378.5p 0 7411.5p -0.3 7628.5p -0.3 7661.5p 0 7878.5p 0
+ 7911.5p -0.3 8128.5p -0.3 8161.5p 0 10128.5p 0 10161.5p -0.3 10378.5p -0.3
+ 10411.5p 0
+ )
vhp hps vcc pwl(
+ 0p 0 128.5p 0 161.5p -0.3 628.5p -0.3 661.5p 0 4128.5p 0
+ 4161.5p -0.3 4378.5p -0.3 4411.5p 0 4878.5p 0 4911.5p -0.3 5378.5p -0.3
+ 5411.5p 0 7128.5p 0 7161.5p -0.3 7378.5p -0.3 7411.5p 0 7628.5p 0
+ 7661.5p -0.3 7878.5p -0.3 7911.5p 0 10378.5p 0 10411.5p -0.3
+ )
vhn hns vcc pwl(
+ 0p -0.3 128.5p -0.3 161.5p 0 628.5p 0 661.5p -0.3 4128.5p -0.3
+ 4161.5p 0 4378.5p 0 4411.5p -0.3 4878.5p -0.3 4911.5p 0 5378.5p 0
+ 5411.5p -0.3 7128.5p -0.3 7161.5p 0 7378.5p 0 7411.5p -0.3 7628.5p -0.3
+ 7661.5p 0 7878.5p 0 7911.5p -0.3 10378.5p -0.3 10411.5p 0
+ )
* end of comparator words

.control
save v(ofp) v(ofn) v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n)
save v(cp) v(cn) v(dp) v(dn) v(gp) v(gn) v(hp) v(hn)
save v(xback.xenc.k3p) v(xback.xenc.k3n) v(xback.xenc.k2p) v(xback.xenc.k2n) v(xback.xenc.k1p) v(xback.xenc.k1n)
save v(xback.xenc.k0p) v(xback.xenc.k0n) v(xback.xenc.kop) v(xback.xenc.kon)
save v(d3p) v(d3n) v(d2p) v(d2n) v(d1p) v(d1n) v(d0p) v(d0n) v(otrp) v(otrn)
save v(pyp) v(pyn) v(pqp) v(pqn) i(venc)
tran 2p 11270p

meas tran enc_a avg i(venc) from=250p to=11270p
let enc_ma = 1000 * enc_a
print enc_ma

let clock = v(ofp) - v(ofn)
let t0 = v(t0p) - v(t0n)
let t1 = v(t1p) - v(t1n)
let t2 = v(t2p) - v(t2n)
let t3 = v(t3p) - v(t3n)
let coarse_c = v(cp) - v(cn)
let coarse_d = v(dp) - v(dn)
let coarse_g = v(gp) - v(gn)
let coarse_h = v(hp) - v(hn)
let next3 = v(xback.xenc.k3p) - v(xback.xenc.k3n)
let next2 = v(xback.xenc.k2p) - v(xback.xenc.k2n)
let next1 = v(xback.xenc.k1p) - v(xback.xenc.k1n)
let next0 = v(xback.xenc.k0p) - v(xback.xenc.k0n)
let next_otr = v(xback.xenc.kop) - v(xback.xenc.kon)
let out3 = v(d3p) - v(d3n)
let out2 = v(d2p) - v(d2n)
let out1 = v(d1p) - v(d1n)
let out0 = v(d0p) - v(d0n)
let out_otr = v(otrp) - v(otrn)
let probe_d = v(pyp) - v(pyn)
let probe_q = v(pqp) - v(pqn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata logic.txt clock t0 t1 t2 t3 coarse_c coarse_d coarse_g coarse_h next3 next2 next1 next0 next_otr out3 out2 out1 out0 out_otr probe_d probe_q
.endc
.end
