* efold_top: the whole converter
.subckt efold_top vinp vinn clkp clkn iref d3p d3n d2p d2n d1p d1n d0p d0n otrp otrn vcc vss

xbias iref nb nbq vcas vcasf vcasq vcc vss efold_bias
xclk clkp clkn thp thn cmp cmn ofp ofn nb vcc vss efold_clk

xfront vinp vinn thp thn cmp cmn t0p t0n t1p t1n t2p t2n t3p t3n
+ cp cn dp dn gp gn hp hn nb nbq vcas vcasf vcasq vcc vss efold_front

xback t0p t0n t1p t1n t2p t2n t3p t3n cp cn dp dn gp gn hp hn ofp ofn
+ d3p d3n d2p d2n d1p d1n d0p d0n otrp otrn nb vcc vss efold_back
.ends efold_top
