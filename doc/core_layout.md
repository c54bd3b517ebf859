# Layout of the core

The core cells are drawn by one klayout.db script, layout/core.py, from the kit's PCells (library SG13_dev: npn13G2, nmosHV for sg13_hv_nmos, rppd, ptap1). Each device is placed on its own, and the wiring is plain boxes and via arrays. `make layout` writes build/gds/efold_preamp.gds and build/gds/efold_interp.gds and prints the resistance of every ring strap and tap. efold_fold is not drawn yet, because its circuit is still changing.

Every port is labelled on Metal3 in the top cell, with the ports of the schematic in cells/ unchanged. The cells are checked by signoff/errfreefold_core.toml (DRC, LVS, extraction and one short bench a cell), and `tests/test_layout.py` checks the matching that no extraction can see.

![efold_interp on the left, efold_preamp on the right](core_layout.png)

The picture is written by `make layout-picture` (layout/plot.py) from the built GDS.

## efold_preamp

The eight npn13G2 units of the input pair sit in one row in the order ABBA BAAB, where A is the P side (base inp, collector outn) and B the N side. Both sides have their centroid on the middle of the row, which is the differential axis. The emitters are joined by a Metal2 bar through the row, and a riser on the axis takes the tail down to the five 100 uA sink units below.

The collectors go up to two Metal3 buses and the bases down to two more. A bus running the whole row would put one net nearer the devices than the other, so each pair of buses swaps height at the axis (one net crosses on Metal3, the other on Metal4). The two rppd loads sit above the buses, mirrored about the axis, with vcc joining their tops.

| Port | Where |
|---|---|
| inp, inn | left and right ends of the lower buses |
| outp, outn | left and right ends of the upper buses |
| vcc | bar across the tops of the loads |
| nb | right end of the gate bar of the sinks |
| vss | left end of the source bar, tied to the substrate by four ptap1 |

## efold_interp

The eight 600 ohm segments stand in two columns of four. From the bottom, the left column holds r0 (ap to f2p) to r3 (f0n to an), and the right column from the top holds r4 (an to f2n) to r7 (f0p to ap). A turn of 180 degrees about the centre maps every P node onto its N node, so both halves of the ring see the same wiring.

Every junction is one Metal1 strap of the same length (3.0 um between the contact rows of its two segments) and width (1.96 um), so every segment carries the same strap resistance. Within a column the strap joins two stacked segments, and at the top and bottom the strap joins the two columns. Each junction has the same tap, a Via1 array in the middle of the strap, 2 um of Metal2 and a Via2 array to its port. The four 10 ohm rppd straps of the schematic (ap to f1p and so on) sit outside the ring, off the input taps.

| Port | Where |
|---|---|
| ap, an | ends of the turn taps, below and above the ring |
| bp, f2p, f0n | ends of the column taps, left of the ring |
| bn, f2n, f0p | ends of the column taps, right of the ring |
| f1p, f1n | far ends of the 10 ohm straps below and above the ring |
| f3p, f3n | far ends of the 10 ohm straps left and right of the ring |
| vss | a ptap1 below the ring, for the bulk of every rppd |

The script computes each resistance from the drawn boxes, with the typical sheet and via resistance of the kit's interconnect file (Metal1 0.110 ohm/sq, Metal2 0.088 ohm/sq, 9 ohm a via):

| Part | Resistance |
|---|---|
| ring strap, every junction | 0.168 ohm |
| tap, strap to port, every junction | 2.402 ohm |

A segment is 600 ohm, so the strap adds 0.03 % to it, equally on all eight.

## efold_fold

Not drawn. The script is laid out so that the folder can follow as a third cell: each pair's eight units in one ABBA BAAB row (CENTROID_ORDER), both ladders side by side, the core mirrored about the differential axis, and every ladder segment joined by the same strap, whose resistance the script prints. layout/matching.py finds the pairs of any cell by the net on their emitters, so the centroid test extends to the folder pairs without change.

## Checks and figures

Figures from `signoff run signoff/errfreefold_core.toml` (capacitance-only extraction):

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| preamp_gain, from 400 ohm a side at 10 MHz | 3.5 to 5.5 | 4.09 | 5.03 | 3.24 (pending) |
| ring_crossings | exactly 17 | 17 | 17 | 17 |
| ring_error | at most 1 mV | 0 mV | 0 mV | 0 mV |

The preamp's gain is the same on the schematic, so its miss at the fast corner (85 C) belongs to the circuit, not the drawing. The preamp bench also prints its bandwidth, 4.08 GHz at tt extracted against 4.88 GHz on the schematic. Each output carries 8.6 fF of wiring on top of the 23 fF load, and 2.1 fF of it lies between outp and outn, which counts twice for a differential signal. The two collector buses were first drawn 0.7 um apart, which gave 3.6 fF between the outputs and 3.92 GHz.

| Cell | Area | Wiring capacitance |
|---|---|---|
| efold_preamp | 1377.5 um2 | 51.9 fF |
| efold_interp | 1056.0 um2 | 53.8 fF |

## Wire resistance

The default extraction keeps capacitance only, so every strap and tap is a perfect short in the netlist that the rows simulate. For the ring that costs nothing, because the drawn straps are equal and 0.03 % of a segment. For the ladders it will not be so: a ladder step is 18.75 ohm and a single via is 9 ohm, so one via in series with a step moves the outer thresholds by about a third of an LSB of INL (design review case S3). The DNL and INL rows therefore need the ladder and ring straps in their netlist, either by `parasitics = "rc"` or by resistors that the script adds from the printed values.

`parasitics = "rc"` was tried once on both cells (a scratch copy of the configuration). Magic extracted both in about 3 s, and both benches ran at all three corners. The ring read 17 crossings and 0 mV at every corner, since its straps are equal. The preamp read a gain of 4.19 at tt, 5.13 at slow and 3.33 at fast, against 4.09, 5.03 and 3.24 with capacitance only, because about 11 ohm now lies between each load and its bus and 9 ohm between each load and vcc, in series with 465 ohm. Note that the RC netlist gives each rppd terminal the resistance of its contact row as well (about 2.6 ohm on a ring segment), although the rppd model already holds its end resistance.
