* errfreefold: jitter that efold_clk adds, its output noise at the switching point over the slope of its edges (estimate from .noise)

* supply and reference: host bandgap over an rppd resistor, ideal mirror into IREF
vcc vcc 0 {vdd}
vbg bandgap 0 1.2
xrref bandgap sense 0 rppd w=1u l=46.4u
vsense sense 0 0
vhost host 0 {vdd}
fref host iref vsense 1
.nodeset v(iref)=1.06 v(nb)=1.06 v(nbq)=1.06
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

* clock, 50 ohm a side: held at the switching point (VCC - 0.3 V on both) for .noise, and
* 4 GHz with 25 ps 20-80 edges for the transient, as in the converter benches
* The transient starts from the same switching point and joins the converter benches' clock
* at 100 ps: rising edge n at 121 ps + n x 250 ps. The 50 ohm are silent because the
* source's own jitter is counted apart from efold_clk's.
vclkp clksp 0 dc {vdd-0.3} ac 0 pwl(0 {vdd-0.3} 21p {vdd-0.45} 100p {vdd-0.45} 142p {vdd-0.15} 225p {vdd-0.15} 267p {vdd-0.45} 350p {vdd-0.45}) r=100p
vclkn clksn 0 dc {vdd-0.3} pwl(0 {vdd-0.3} 21p {vdd-0.15} 100p {vdd-0.15} 142p {vdd-0.45} 225p {vdd-0.45} 267p {vdd-0.15} 350p {vdd-0.15}) r=100p
rclkp clksp clkp 50 noisy=0
rclkn clksn clkn 50 noisy=0

xclk clkp clkn thp thn cmp cmn ofp ofn nb vcc 0 efold_clk

* clock loads as in efold_top
* Only the clock pairs of the latches and the T/H's clock level shift and switches load the
* clocks, so the latch inputs sit at a decided level from a bench source and the T/H output
* carries only its wire.
.subckt comparator dp dn ckp ckn nb vcc vss
xmaster dp dn ckp ckn mp mn nb vcc vss efold_latch
xslave mp mn ckn ckp qp qn nb vcc vss efold_latch
.ends comparator

vdata vcc dlow 0.3
vcm cm 0 {vdd-1.3}
rinp cm vinp 50 noisy=0
rinn cm vinn 50 noisy=0

* T/H clock, 200 um
xth vinp vinn thp thn shp shn nb nbq vcas vcc 0 efold_th
cshp shp 0 15f
cshn shn 0 15f
cwthp thp 0 20f
cwthn thn 0 20f

* eight comparators, fine and coarse, along the latch row, 350 um
xcomp0 vcc dlow cmp cmn nb vcc 0 comparator
xcomp1 vcc dlow cmp cmn nb vcc 0 comparator
xcomp2 vcc dlow cmp cmn nb vcc 0 comparator
xcomp3 vcc dlow cmp cmn nb vcc 0 comparator
xcomp4 vcc dlow cmp cmn nb vcc 0 comparator
xcomp5 vcc dlow cmp cmn nb vcc 0 comparator
xcomp6 vcc dlow cmp cmn nb vcc 0 comparator
xcomp7 vcc dlow cmp cmn nb vcc 0 comparator
cwcmp cmp 0 35f
cwcmn cmn 0 35f

* five output flip-flops, 250 um
xflop0 vcc dlow ofp ofn nb vcc 0 comparator
xflop1 vcc dlow ofp ofn nb vcc 0 comparator
xflop2 vcc dlow ofp ofn nb vcc 0 comparator
xflop3 vcc dlow ofp ofn nb vcc 0 comparator
xflop4 vcc dlow ofp ofn nb vcc 0 comparator
cwofp ofp 0 25f
cwofn ofn 0 25f

.control
* edges for the slopes
* The T/H samples on the rising edge of thp - thn, and the comparator masters latch on the
* falling edge of cmp - cmn. A .save line would empty the noise plots, so only the transient saves.
set wr_singlescale
set wr_vecnames
save v(thp) v(thn) v(cmp) v(cmn)
tran 0.5p 700p 0 1p
let th = v(thp) - v(thn)
let cm = v(cmp) - v(cmn)
wrdata clock_edges.txt th cm
destroy all
* the noise analyses save everything again
delete all

* The header asks for KLU, which gives wrong .noise results, so the sparse solver replaces it
* ("Using SPARSE 1.3" in the log). The start's .ic lines hold only the transient, so each noise
* analysis finds its operating point from scratch. It needs gmin stepping anyway, and going
* straight to it (noopiter) saves about a quarter of the CPU.
option sparse
option noopiter

* noise1 holds the spectra, noise2 the totals from 1 MHz to 100 GHz. The last column is the
* spectrum's top over its peak, which shows that the integral reached past the clock path's bandwidth.
noise v(thp, thn) vclkp dec 5 1meg 100g
let total = noise2.onoise_total
let top = noise1.onoise_spectrum[length(noise1.onoise_spectrum) - 1] / vecmax(noise1.onoise_spectrum)
echo "clock th $&total $&top"
destroy all

noise v(cmp, cmn) vclkp dec 5 1meg 100g
let total = noise2.onoise_total
let top = noise1.onoise_spectrum[length(noise1.onoise_spectrum) - 1] / vecmax(noise1.onoise_spectrum)
echo "clock cm $&total $&top"
.endc
.end
