# DRC of the first efold_preamp

The first DRC of efold_preamp found two rules broken, both in the tail sink.

TGO.e asks 0.86 um between ThickGateOx shapes. Each nmosHV PCell draws its own ThickGateOx box, and the five sink units stand 3.8 um apart, which left 0.2 um between the boxes. One ThickGateOx box is now drawn over the whole row of sinks, so that the boxes merge.

M2.b asks 0.21 um between Metal2 shapes. The via stack of the nb port stood 0.20 um from the drain riser of the last sink. The gate bar now runs 1.6 um past the row, and the nb port sits at its end.

DRC then read zero on both cells.
