# Extra crossings in the first ring bench

The first run of ring_dc read 19 crossings and an error of 400 mV, on the schematic as well as on the extracted ring. Every expected crossing was within 0.001 mV of its ideal place. The two extra ones were f0 rising at +450 mV and f2 falling at -450 mV.

The bench drives folders A and B as sines of a 400 mV period, which keep crossing beyond the last crossing of a real folder, where the folders saturate. The sweep now runs over +-420 mV, which holds folder B's outer crossings at +-400 mV and none of the sines' further ones. The bench then read 17 crossings and 0 mV at all three corners.
