* efold_front: T/H, core, coarse block and comparator latches, with estimated wire loads
.subckt efold_front vinp vinn thp thn cmp cmn t0p t0n t1p t1n t2p t2n t3p t3n
+ cp cn dp dn gp gn hp hn nb nbq vcas vcasf vcasq vcc vss

xth vinp vinn thp thn shp shn nb nbq vcas vcc vss efold_th

* fine path
xfold shp shn ap an bp bn nb sp sn vcasf vcasq vcc vss efold_fold
xlsink sp sn nbq vss efold_lsink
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
xcoarse shp shn cp cn dp dn gp gn hp hn cmp cmn nb nbq vcasf vcasq vcc vss efold_coarse

* Wire loads at 0.1 fF/um, from the floorplan in doc/blocks.md. They stand in
* for wiring that is not drawn yet and go once a block's extraction replaces them.

* T/H clock, 200 um
cwthp thp vss 20f
cwthn thn vss 20f

* T/H output to the ladder and coarse followers, 150 um
cwshp shp vss 15f
cwshn shn vss 15f

* ladder cascode emitters to the ladder sinks beside the folder, 20 um
cwsp sp vss 2f
cwsn sn vss 2f

* folder outputs to the ring, 40 um
cwap ap vss 4f
cwan an vss 4f
cwbp bp vss 4f
cwbn bn vss 4f

* ring taps to the fine preamps, 40 um
cwf0p f0p vss 4f
cwf0n f0n vss 4f
cwf1p f1p vss 4f
cwf1n f1n vss 4f
cwf2p f2p vss 4f
cwf2n f2n vss 4f
cwf3p f3p vss 4f
cwf3n f3n vss 4f

* fine preamps to the master latches, 80 um
cwp0p p0p vss 8f
cwp0n p0n vss 8f
cwp1p p1p vss 8f
cwp1n p1n vss 8f
cwp2p p2p vss 8f
cwp2n p2n vss 8f
cwp3p p3p vss 8f
cwp3n p3n vss 8f

* comparator clock along the latch row, 350 um
cwcmp cmp vss 35f
cwcmn cmn vss 35f

* slave outputs to the encoder, 100 um
cwt0p t0p vss 10f
cwt0n t0n vss 10f
cwt1p t1p vss 10f
cwt1n t1n vss 10f
cwt2p t2p vss 10f
cwt2n t2n vss 10f
cwt3p t3p vss 10f
cwt3n t3n vss 10f
cwcp cp vss 10f
cwcn cn vss 10f
cwdp dp vss 10f
cwdn dn vss 10f
cwgp gp vss 10f
cwgn gn vss 10f
cwhp hp vss 10f
cwhn hn vss 10f
.ends efold_front
