# Folder A balancing current

Folder A first took its balancing current from a bare nMOS sink on the cascode emitter node of ap. The fine DC sweep showed the inner crossings of T1 at ±102.9 mV and the outer ones at ±297.4 mV. That sink sits at about 1.9 V Vds while the pair tails sit near 1.1 V, so it ran 4 % above one tail and the extra current moved every crossing of A by about 3 mV.

The balancing current now comes from a pair with both collectors on ap, its bases on taps p4 and n4. Its tail sees the same Vds as the folding pairs, and the crossings of T1 are within 0.3 mV of nominal.
