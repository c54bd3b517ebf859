* errfreefold model: input-referred noise of the front end in track mode at zero input, an estimate from .noise

* supply and reference: host bandgap over an rppd resistor, ideal mirror into IREF
vcc vcc 0 {vdd}
vbg bandgap 0 1.2
xrref bandgap sense 0 rppd w=1u l=46.4u
vsense sense 0 0
vhost host 0 {vdd}
fref host iref vsense 1
.nodeset v(iref)=1.06 v(nb)=1.06 v(nbq)=1.06
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

* static clocks at L1, hung from VCC as the clock followers are: T/H tracking, masters transparent, slaves holding
* An ideal source straight on a clock net stalls the operating point, so each goes through 50 ohm.
vthp vcc thps 1.18
vthn vcc thns 0.88
vcmp vcc cmps 0.88
vcmn vcc cmns 1.18
* The 50 ohm resistors of the clocks and the source are silent: the source's own noise and
* jitter are counted apart from the converter's.
rthp thps thp 50 noisy=0
rthn thns thn 50 noisy=0
rcmp cmps cmp 50 noisy=0
rcmn cmns cmn 50 noisy=0

* input: vid = 2 x v(srcp, cm), 50 ohm a side
vcm cm 0 {vdd-1.3}
vsrcp srcp cm dc 0 ac 0
esrcn srcn cm srcp cm -1
rsrcp srcp vinp 50 noisy=0
rsrcn srcn vinn 50 noisy=0

* front end with its wire loads
.include cells/efold_front.spice
xfront vinp vinn thp thn cmp cmn t0p t0n t1p t1n t2p t2n t3p t3n
+ cp cn dp dn gp gn hp hn nb nbq vcas vcasf vcasq vcc 0 efold_front

* each noise analysis's own operating point, as opN, for its residual
.option keepopinfo

.control
* Noise of the track-mode front end, an estimate: ngspice devices are silent in transient and
* it has no periodic noise analysis. It is taken at T3's crossing at zero input, where the start
* of the levels deck holds the circuit, because an operating point found anywhere else costs a
* minute at the fast corner. The interpolated channels read about 11 % more (the four channels
* at tt, 2026-12-21: 495 to 552 uV). KLU gives wrong .noise results, so the analysis runs on
* the sparse solver ("Using SPARSE 1.3" before the noise line).
option sparse
noise v(xfront.p3p, xfront.p3n) vsrcp dec 5 1meg 100g
let spectrum_out = noise1.onoise_spectrum
let spectrum_in = noise1.inoise_spectrum
let found = 2 * @vsrcp[dc]
let residual = op1.v(xfront.p3p) - op1.v(xfront.p3n)
let gain = spectrum_out[0] / spectrum_in[0] / 2
let top = spectrum_out[length(spectrum_out) - 1] / vecmax(spectrum_out)
let total = noise2.onoise_total
echo "noise t3 $&found $&residual $&gain $&total $&top"
.endc
.end
