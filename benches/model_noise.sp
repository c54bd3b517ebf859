* errfreefold: input-referred noise of the track-mode front end at a threshold of each fine comparator (estimate from .noise)

* keepopinfo keeps each noise analysis's own operating point as op1
.option keepopinfo

* supply and reference: host bandgap over an rppd resistor, ideal mirror into IREF
vcc vcc 0 {vdd}
vbg bandgap 0 1.2
xrref bandgap sense 0 rppd w=1u l=46.4u
vsense sense 0 0
vhost host 0 {vdd}
fref host iref vsense 1
.nodeset v(iref)=1.06 v(nb)=1.06 v(nbq)=1.06
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

* static clocks at L1 through 50 ohm, as in the psrr bench: T/H tracking, masters transparent, slaves holding
* The 50 ohm resistors stand in for efold_clk, whose own noise enters as jitter, so they are silent.
vthp vcc thps 1.18
vthn vcc thns 0.88
vcmp vcc cmps 0.88
vcmn vcc cmns 1.18
rthp thps thp 50 noisy=0
rthn thns thn 50 noisy=0
rcmp cmps cmp 50 noisy=0
rcmn cmns cmn 50 noisy=0

* input: vid = 2 x v(srcp, cm), 50 ohm a side
* The source's own 50 ohm noise belongs to the source, not to the converter.
vcm cm 0 {vdd-1.3}
vsrcp srcp cm dc 0 ac 0
esrcn srcn cm srcp cm -1
rsrcp srcp vinp 50 noisy=0
rsrcn srcn vinn 50 noisy=0

* front end with its wire loads
.include cells/efold_front.spice
xfront vinp vinn thp thn cmp cmn t0p t0n t1p t1n t2p t2n t3p t3n
+ cp cn dp dn gp gn hp hn nb nbq vcas vcasf vcasq vcc 0 efold_front

.control
* One block a fine channel, at its threshold nearest zero input (vid = 2 x vsrcp). tempstart.py
* finds each zero on one DC sweep of vsrcp and starts the block from that sweep, as in the psrr bench.
* The header asks for KLU, which gives wrong .noise results, so each block switches to the sparse
* solver ("Using SPARSE 1.3" in the log). The start and the sweep keep KLU.
* noise1 holds the spectra, noise2 the totals from 1 MHz to 100 GHz, op1 the operating point.
* The spectra's ratio at 1 MHz is the gain from vsrcp. The last column is the spectrum's top
* over its peak, which shows that the integral reached past the front end's bandwidth.
alter vsrcp dc = zero(v(xfront.p0p)-v(xfront.p0n), 0.025, 0.015)
option sparse
noise v(xfront.p0p, xfront.p0n) vsrcp dec 5 1meg 100g
let found = 2 * @vsrcp[dc]
let residual = op1.v(xfront.p0p) - op1.v(xfront.p0n)
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0] / 2
let top = noise1.onoise_spectrum[length(noise1.onoise_spectrum) - 1] / vecmax(noise1.onoise_spectrum)
let total = noise2.onoise_total
echo "noise t0 $&found $&residual $&gain $&total $&top"
destroy all

alter vsrcp dc = zero(v(xfront.p1p)-v(xfront.p1n), 0.05, 0.015)
option sparse
noise v(xfront.p1p, xfront.p1n) vsrcp dec 5 1meg 100g
let found = 2 * @vsrcp[dc]
let residual = op1.v(xfront.p1p) - op1.v(xfront.p1n)
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0] / 2
let top = noise1.onoise_spectrum[length(noise1.onoise_spectrum) - 1] / vecmax(noise1.onoise_spectrum)
let total = noise2.onoise_total
echo "noise t1 $&found $&residual $&gain $&total $&top"
destroy all

alter vsrcp dc = zero(v(xfront.p2p)-v(xfront.p2n), -0.025, 0.015)
option sparse
noise v(xfront.p2p, xfront.p2n) vsrcp dec 5 1meg 100g
let found = 2 * @vsrcp[dc]
let residual = op1.v(xfront.p2p) - op1.v(xfront.p2n)
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0] / 2
let top = noise1.onoise_spectrum[length(noise1.onoise_spectrum) - 1] / vecmax(noise1.onoise_spectrum)
let total = noise2.onoise_total
echo "noise t2 $&found $&residual $&gain $&total $&top"
destroy all

alter vsrcp dc = zero(v(xfront.p3p)-v(xfront.p3n), 0, 0.015)
option sparse
noise v(xfront.p3p, xfront.p3n) vsrcp dec 5 1meg 100g
let found = 2 * @vsrcp[dc]
let residual = op1.v(xfront.p3p) - op1.v(xfront.p3n)
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0] / 2
let top = noise1.onoise_spectrum[length(noise1.onoise_spectrum) - 1] / vecmax(noise1.onoise_spectrum)
let total = noise2.onoise_total
echo "noise t3 $&found $&residual $&gain $&total $&top"
.endc
.end
