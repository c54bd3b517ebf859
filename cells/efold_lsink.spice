* efold_lsink: the sinks of the two reference ladders, under the cascodes of efold_fold
.subckt efold_lsink sp sn nbq vss

* 4 mA a ladder, 40 units on the quiet line nbq
* They carry DC only and sit beside the ladder foot, outside the drawn folder. Drawn,
* each 5 um finger was a device of its own in the extraction, and the 160 of them cost
* about a fifth of the CPU of every converter transient. One instance with m=40 draws
* the mismatch of forty units, since the kit scales it with 1/sqrt(m l w).
xmsp sp nbq vss vss sg13_hv_nmos w=10u l=1u ng=2 m=40 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xmsn sn nbq vss vss sg13_hv_nmos w=10u l=1u ng=2 m=40 as=1.5p ad=1.5p ps=11.2u pd=11.2u
.ends efold_lsink
