* efold_top: the whole converter
.subckt efold_top vinp vinn clkp clkn iref d3p d3n d2p d2n d1p d1n d0p d0n otrp otrn vcc vss

xbias iref nb vcas vcasf vcc vss efold_bias
xclk clkp clkn thp thn cmp cmn ofp ofn nb vcc vss efold_clk
xth vinp vinn thp thn shp shn nb vcas vcc vss efold_th

* fine path
xfold shp shn ap an bp bn nb vcasf vcc vss efold_fold
xring ap an bp bn f0p f0n f1p f1n f2p f2n f3p f3n vss efold_interp
xpre0 f0p f0n p0p p0n nb vcc vss efold_preamp
xpre1 f1p f1n p1p p1n nb vcc vss efold_preamp
xpre2 f2p f2n p2p p2n nb vcc vss efold_preamp
xpre3 f3p f3n p3p p3n nb vcc vss efold_preamp

* fine comparators, master then slave
xm0 p0p p0n cmp cmn m0p m0n nb vcc vss efold_latch
xs0 m0p m0n cmn cmp t0p t0n nb vcc vss efold_latch
xm1 p1p p1n cmp cmn m1p m1n nb vcc vss efold_latch
xs1 m1p m1n cmn cmp t1p t1n nb vcc vss efold_latch
xm2 p2p p2n cmp cmn m2p m2n nb vcc vss efold_latch
xs2 m2p m2n cmn cmp t2p t2n nb vcc vss efold_latch
xm3 p3p p3n cmp cmn m3p m3n nb vcc vss efold_latch
xs3 m3p m3n cmn cmp t3p t3n nb vcc vss efold_latch

* coarse path
xcoarse shp shn cp cn dp dn gp gn hp hn cmp cmn nb vcasf vcc vss efold_coarse

* encoder and output flip-flops
xenc t0p t0n t1p t1n t2p t2n t3p t3n cp cn dp dn gp gn hp hn ofp ofn d3p d3n d2p d2n d1p d1n d0p d0n otrp otrn nb vcc vss efold_enc
.ends efold_top
