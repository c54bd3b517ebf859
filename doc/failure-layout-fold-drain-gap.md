# Open ladder sinks in the first efold_fold

The first extraction of efold_fold failed LVS with two nets too many: the drains of each 2 mA ladder sink formed a net of their own, and the emitters of the sink cascodes xqcsp and xqcsn another. The Metal3 run from each cascode down the sink column stopped at half the column's nominal length, 27.75 um from the centre, while the column's own drain bar ends 0.07 um inside that, where its last drain strip is. The two never touched.

The run now overlaps the drain bar by 1 um, and LVS matched. A trace of Metal3 with klayout.db between the two points found the gap in seconds, which was quicker than reading the extraction.
