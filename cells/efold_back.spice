* efold_back: encoder and output flip-flops, with their clock and pin wire loads
.subckt efold_back t0p t0n t1p t1n t2p t2n t3p t3n cp cn dp dn gp gn hp hn ofp ofn
+ d3p d3n d2p d2n d1p d1n d0p d0n otrp otrn nb vcc vss

xenc t0p t0n t1p t1n t2p t2n t3p t3n cp cn dp dn gp gn hp hn ofp ofn
+ d3p d3n d2p d2n d1p d1n d0p d0n otrp otrn nb vcc vss efold_enc

* Wire loads at 0.1 fF/um, from the floorplan in doc/blocks.md

* output flip-flop clock, 250 um
cwofp ofp vss 25f
cwofn ofn vss 25f

* encoder to the pins, 100 um
cwd3p d3p vss 10f
cwd3n d3n vss 10f
cwd2p d2p vss 10f
cwd2n d2n vss 10f
cwd1p d1p vss 10f
cwd1n d1n vss 10f
cwd0p d0p vss 10f
cwd0n d0n vss 10f
cwotrp otrp vss 10f
cwotrn otrn vss 10f
.ends efold_back
