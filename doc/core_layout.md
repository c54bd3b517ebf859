# Layout of the core

The core cells are drawn by one klayout.db script, layout/core.py, from the kit's PCells (library SG13_dev: npn13G2, nmosHV for sg13_hv_nmos, rppd, cmim for cap_cmim, ptap1). Each device is placed on its own, and the wiring is plain boxes and via arrays. `make layout` writes build/gds/efold_fold.gds, efold_interp.gds and efold_preamp.gds, prints the resistance of every strap and tap and of each ladder step and feed, and runs benches/strap_inl.py on the ladder figures it printed.

Every port is labelled on metal in the top cell, with the ports of the schematic in cells/ unchanged. The cells are checked by signoff/errfreefold_core.toml (DRC, LVS, extraction and one short bench a cell), and `tests/test_layout.py` checks the matching that no extraction can see. The converter's own configuration, signoff/errfreefold.toml, simulates the capacitance-only extraction of all three cells in every bench.

![efold_fold on the left, efold_interp in the middle, efold_preamp on the right](core_layout.png)

The picture is written by `make layout-picture` (layout/plot.py) from the built GDS.

## efold_fold

The folder holds eleven matched pairs: four for folder A, the balancing pair of A and its dummy, and five for folder B. Each pair is one row of eight npn13G2 units in the order ABBA BAAB, where A is the side whose base is on the P ladder, with the same crossed collector and base buses as efold_preamp. The rows stand 12 um apart, sorted by the P tap they use. A trial drawing with eight units a side, one row of sixteen a pair, made eap and ean 156 fF and the taps 32 to 74 fF, and the extracted folder's time constant on the fold_step bench rose from 67 to 89 ps at tt (note on DNL and INL at the fast corner).

A 0.8 mA tail is four units (sg13_hv_nmos w=20u l=1u ng=4 in the schematic), two at each end of the row. Each unit is drawn as one finger of 20 um, so that it is one device and its own mismatch draw in the extraction, and the extraction holds as many MOS devices as it did with the 0.4 mA tails of 10 um fingers. A 20 um finger does not fit across the 12 um row pitch, so the tail devices are turned to run along the row, outwards from its ends. The two fingers at a row end share the drain strip on the row's axis, under the emitter bar, which keeps the emitter's junction capacitance at 3.8 um2 of drain a unit (3 um2 in the schematic). Their sources lie 1.38 um above and below the axis and run out on Metal2 to the vss trunk. Their gates meet in a poly link at the far end, where a Metal1 line leaves under the vss trunk for the nb trunk. The row's substrate tie stands 1.4 um beyond the last device, on the upper source line, because the kit's latch-up rule LU.b wants every N+ active within 20 um of a tie, and with the tie at the inner end the balancing pair's bleed was 22 um away. The 28 uA bleeds of the balancing pair and the dummy (w=2u) are one finger of 2 um each, in line beyond the units at the left end of their rows, and the poly link of the units goes on as their gate. The dummy has no tail units, so its bleed stands alone at the left end of its row, and the right end of that row is empty.

The two ladders stand beside the rows, the P ladder left of them and the N ladder right of them. Each is a compact stack of its eight rppd segments (w=40u l=1.165u), 2.7 um apart and centred on the middle row, so that the whole ladder is 23 um tall against 132 um of rows. The P ladder has p0 at the bottom and p8 at the top; the N ladder is the same drawing turned by 180 degrees, with n0 at the top. Every pair takes p(k) and n(8 - k), so its two taps stand at the same height on either side of the cell. From the inner end of each strap a Metal3 run leaves towards the rows, turns up or down in a column of its own and enters the near end of the row's base bus. The farther a tap's row, the nearer its column stands to the ladder, so no run crosses another. For example, the pair at -300 mV takes p1 and n7, which both sit 8.1 um below the centre, and their runs go down 43 um to the second row from the bottom. Tap 4 feeds three rows: the balancing pair of folder A, its dummy and the pair of B at 0 mV.

The folder outputs leave each row at its ends on Metal3 and climb Metal4 trunks, the P outputs (eap, ebp) on the left and the N outputs (ean, ebn) on the right, to the four cascodes and their loads at the top. These sit in one row mirrored about the axis, with folder A nearest to it. The balancing pair puts all eight collectors on eap and its dummy all eight on ean. Each of the two rows still carries the bus of the other output, unused, so that both outputs of A have a bus in every row. Each cascode has its bleed resistor (rppd w=4u l=17.16u, 1.2 mA from vcc into the cascode's emitter) 7.5 um outwards of it, and the cascodes stand 15 um apart to make room. From left to right the output stage therefore holds the bleed and cascode of ebp, the bleed and cascode of eap, and their mirror image for ean and ebn. A bleed stands on its output's Metal4 run, which passes under it on the way to the cascode, and reaches up to the vcc bar on Metal5, so eap and ean, and ebp and ebn, carry mirror images of the same wiring. Folder B's run ends at its own cascode, outside A's bleed, and A's run passes 1.2 um below B's bleed, so no output runs past the bleed of another. The vcasf bar along the cascode bases crosses both of A's bleeds and neither of B's.

Each ladder follower (npn13G2 Nx=8) stands 5 um beyond the end strap of its ladder, and the ladder cascode (Nx=8) stands beyond the other end. The follower's emitter reaches its end strap through a Metal3 plate as wide as the ladder, and the cascode's collector through a Metal2 plate of the same width. Each plate meets the strap through Via1 (and Via2) arrays along its whole width, up to 0.23 um from the via stack of the end tap, which stays at the inner end of the strap like every other tap. The end strap therefore carries the ladder current straight across, from the plate to the segment's contact row, as the inner straps do, and the end tap sees no current sideways in the strap (see the note on the ladder's end taps). The 4 mA ladder sinks are not drawn in this cell. They form the block efold_lsink, which is placed outside the folder beside the foot of each ladder. The cascode's emitter runs out on Metal3, past the vcc and vcasq trunks on Metal4, to the port sp or sn at the cell edge, level with the cascode, so the wire to the sinks can stay short (efold_front counts 20 um for it). The sink sources must still reach vss through a fraction of an ohm in the wiring outside the cell, because the ladder current sets full scale (see the note on the ladder sinks lifted off vss). The row trunks reach a Metal5 vss plane at every row gap. The plane has windows over the base buses of the rows, over the output trunks and over the ladders with their tap runs and end devices, because Metal5 adds about 23 aF/um2 to the Metal3 below it. The parts of the plane are joined over the rows, over the vcc and vcasq trunks beside the ladders and by two 3 um bridges across the output trunks above and below the ladders. The bias lines nb and vcasq cross the cell on Metal5 beside the plane, and vcc runs across the top on Metal5 and down Metal4 trunks to the two followers.

Everything but the ladder ends and the two bleeds at the left ends of their rows is a mirror image about the axis, and the ladder ends are each other's image under the 180 degree turn. The table gives the wiring of every tap and folder output, summed per net over the capacitance-only extraction, for the drawing with 0.4 mA tails of 10 um fingers (`signoff extract` on commit f50c709) and for this one (`signoff run signoff/errfreefold_core.toml` on the work tree of 2026-12-21). The two taps of every inner pair carry the same wiring to within 0.4 fF. The taps gain 1 to 2 fF, since the tail fingers now lie along the rows. The outputs gain 7 to 10 fF, most of it the bleed resistors and their wiring. The end taps p0 and n0 carry the follower's emitter plate, where the follower drives the ladder, and p8 and n8 the cascode's collector plate. The followers drive p0 and n0, so the capacitance there costs no settling, and p8 and n8 see the ladder's 75 ohm.

| Net | 0.4 mA tails | This drawing |
|---|---|---|
| p0, n0 | 41.2, 41.4 fF | 41.9, 42.3 fF |
| p1, n7 | 24.9, 24.6 fF | 25.8, 25.5 fF |
| p2, n6 | 23.5, 23.4 fF | 24.4, 24.3 fF |
| p3, n5 | 25.0, 25.1 fF | 26.5, 26.6 fF |
| p4, n4 | 46.4, 46.8 fF | 47.7, 48.1 fF |
| p5, n3 | 24.4, 24.5 fF | 25.8, 26.0 fF |
| p6, n2 | 23.8, 23.9 fF | 24.8, 24.9 fF |
| p7, n1 | 23.8, 24.1 fF | 24.7, 25.0 fF |
| p8, n8 | 34.0, 33.7 fF | 34.9, 34.4 fF |
| eap, ean | 89.4, 91.1 fF | 99.1, 100.8 fF |
| ebp, ebn | 70.9, 71.4 fF | 77.6, 78.1 fF |
| ap, an, bp, bn | 2.6 fF each | 2.6 fF each |


The extraction keeps every folder unit as an npn13G2 of its own (88 devices of nx=1), as in efold_preamp, so every unit is its own mismatch draw in the benches that simulate mismatch. Magic gives a device for every emitter, and the sign-off tool then writes the emitters that share all their nodes as devices of the largest Nx that the cell's schematic uses and that divides their number, unless that number is itself no Nx of the schematic. With followers of Nx=4, each side of a pair once came out as one device of nx=4, although the units were drawn apart, with a base each. With Nx=1, 2 and 8 in the schematic the four units stay apart. Nothing in the drawing can change this, and the merge will come back if a device of Nx=4 enters the schematic of efold_fold, or of Nx=8 if the pairs grow to eight units a side.

| Port | Where |
|---|---|
| inp, inn | below the P follower under the left ladder, above the N follower over the right ladder |
| ap, an, bp, bn | on each cascode's collector, below its load: bp, ap, an, bn from left to right |
| vcasf | left end of the bar along the cascode bases |
| vcc | Metal5 bar across the tops of the loads |
| vss | Metal5 plane, labelled on the axis at the middle row |
| sp | Metal3 at the left edge, level with the P ladder's cascode above the P ladder |
| sn | Metal3 at the right edge, level with the N ladder's cascode below the N ladder |
| nb | Metal5 line above the plane, to the row trunks of the tail gates |
| vcasq | Metal5 line below the plane, to the bases of the two ladder cascodes |

Every drawn gate becomes one sg13_hv_nmos in the extraction, and every one is a model evaluation at each time step of every bench on the extracted core. The extraction of efold_fold holds 42 MOS devices (40 tail units and 2 bleeds), and efold_preamp holds 10. The two ladder sinks, 160 fingers of 5 um when they were drawn in the folder, are now one instance each with m=40 in efold_lsink. Wider fingers would cut this further, but the kit's model gives a wide finger less current than the 5 um fingers of the bias reference (w=10u ng=2) at the same gate voltage. The table gives the current for each 10 um of width from an ngspice operating point of single devices at tt, with the gate set by a reference unit at 100 uA and the drain at 1.5 V:

| Finger | Current per 10 um | Against 5 um fingers |
|---|---|---|
| 5 um | 102.2 uA | |
| 10 um | 100.4 uA | -1.8 % |
| 20 um | 99.8 uA | -2.3 % |
| 25 um | 99.3 uA | -2.8 % |
| 50 um | 97.0 uA | -5.1 % |
| 100 um | 95.1 uA | -7.0 % |

A trial drawing with each ladder sink as four fingers of 100 um and the preamp tail as one finger of 50 um brought the extractions down to 50 and 1 MOS devices. The ladder current fell with the model, though, and fold_crossings read 7.3 mV at tt and 51 mV at slow, while the preamp gain at fast fell to 3.58. The ladder sinks and the preamp tail therefore keep their 5 um fingers (w=10u ng=2). The tail units, one finger of 20 um each, take the 2.3 %, which scales every folder tail alike and moves no crossing.

Every ladder joint is one Metal1 strap, 39.96 um wide and 0.975 um long between the contact rows of its two segments, with the tap at its inner end. The end straps p0, p8, n0 and n8 are drawn as if a segment followed. The layout script computes every resistance in the ladder current's path from the drawn boxes, with the typical sheet, via and contact resistance of the kit's interconnect file, and prints it for each step and each end:

| Part | Resistance |
|---|---|
| ladder strap, every joint | 0.0027 ohm |
| contact row of a segment (one Cont bar of 39.86 um by 0.16 um) | 0.0602 ohm |
| step 2 to 7 of either ladder, besides the segment: half a strap at each end and two contact rows | 0.1231 ohm |
| step 1 (p0 to p1, n0 to n1), with the end tap's offset of -0.045 ohm | 0.0777 ohm |
| step 8 (p7 to p8, n7 to n8), with the end tap's offset of -0.049 ohm | 0.0740 ohm |
| follower's feed, emitter to end strap: Via2 on the emitter, Metal3 plate, Via1 and Via2 over the strap | 0.171 ohm |
| cascode's feed, end strap to collector: Via1 over the strap, Metal2 plate, Via1 on the collector | 0.255 ohm |

The end tap's offset is what the tap reads against a strap at one potential, in ohm of ladder current. The script finds it from a line model of the end strap and its plate across the ladder's width: the current enters the plate over the device's pins, passes the via arrays and leaves the strap evenly into the contact row. The feeds lie outside the taps, so they move every tap of a ladder alike and no crossing. The contact row is the kit's Cont resistance (15 ohm for a 0.16 um square) scaled to the area of the bar that the rppd PCell draws. The kit's model keeps 0.1125 ohm an end of its own for the contact (rqrc/w), and the stand-in below counts the drawn rows in place of that share. By this count full scale reads 1.2 % narrower than the schematic's, alike on every step, so no threshold moves against its neighbours. Magic counts the same bar as 117 cuts of 15 ohm, 0.128 ohm, so the area scaling is an estimate.

The segments stand 2.7 um apart because their pSD and EXTBlock must be 0.31 um apart or overlap. The drawing reads its rows from the schematic, so new or moved pairs (other unit counts, dummies) only need `make layout` again, as long as every pair takes p(k) with n(8 - k) and every pair has the same number of units a side, a multiple of four. The tail unit is the device size that most tails use, and its units are drawn one finger each, half at each end of the row, so a tail must have an even number of them. Any other device on a pair's tail, such as the bleeds of folder A's balancing pair and dummy, is drawn as one finger beyond the units at the left end of the row. The columns from the vss trunk outwards follow the longest tail. A tap that feeds several rows reaches the nearest one, and a Metal4 riser at the row ends joins the others. The script stops with a message where the runs of two taps would touch or where the schematic asks for something it does not draw, such as a tail unit of another length than 1 um or unlike bleed resistors on the outputs.

## efold_preamp

The input pair has sixteen npn13G2 units, eight a side, in two rows of eight that stand 12 um apart. The upper row runs ABBA BAAB and the lower row BAAB ABBA, where A is the P side (base inp, collector outn) and B the N side. Each row has both centroids on the axis, and because every row holds four units of each side, the two sides also share their centroid in y, halfway between the rows. Mirrored about the axis, each row maps every A unit onto a B unit, so the cell is its own mirror image with P and N exchanged.

Each row has its own two collector buses above it and two base buses below it, on Metal3. A bus running the whole row would put one net nearer the devices than the other, so each pair of buses swaps height at the axis (one net crosses on Metal3, the other on Metal4). At the row ends Metal4 risers join the buses of the two rows, outp and inp at the left end and outn and inn at the right. The emitter bars of both rows are joined by a 1 um Metal2 riser on the axis, which goes on down to the five 100 uA sink units below the lower row. The two rppd loads sit above the upper row, mirrored about the axis, with vcc joining their tops.

The two Miller neutralization caps (cap_cmim, 2.6 um square, about 10 fF) stand beyond the row ends, xcnp on the left and xcnn on the right, as mirror images. The bottom plate (Metal5) sits on the collector riser through a Via4 array. The top plate continues on TopMetal1 over the gap to two TopVia1 on a Metal5 island, which lands on the base riser. So xcnp ties inp to outp and xcnn ties inn to outn, each input to the output that moves with it. Note that the top plate is the first node of cap_cmim in the schematic, and LVS checks the orientation.

| Port | Where |
|---|---|
| inp, inn | left and right ends of the upper row's base buses |
| outp, outn | left and right ends of the upper row's collector buses |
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

## Checks and figures

Figures from the CI run in a clean clone of commit 1180ad5 on 2026-12-21 (`signoff run signoff/errfreefold_core.toml`, extracted, capacitance only), with the folder's 0.8 mA tails and bleeds. DRC found no error and LVS matched in all three cells (162 devices and 13 ports in efold_fold). DRC took 8 s and LVS 2 s for the three cells, and the planted fault of a ring tap drawn to the wrong node was caught by LVS.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| preamp_gain, from 400 ohm a side at 10 MHz | 3.5 to 5.5 | 4.31 | 4.99 | 3.68 |
| ring_crossings | exactly 17 | 17 | 17 | 17 |
| ring_error | at most 1 mV | 0 mV | 0 mV | 0 mV |
| fold_crossings | at most 2 mV | 1.23 mV | 13.63 mV (pending) | 11.01 mV (pending) |

The schematic gives the same preamp gains (`signoff sim` of preamp_gain with `--schematic`). The fold_dc bench drives efold_fold alone from a T/H stand-in of gain 0.75 and 200 ohm a side into the eight segments of the ring. The misses at slow and fast belong to the circuit, because the folders' full scale moves with the corner (see the note on the folder crossings at the corners). With 0.4 mA tails and no bleeds the same bench read 1.08 mV at tt on the extraction and 1.09 mV on the schematic. On the trial drawing of eight units a side it read 1.59 mV at tt on the extraction and 1.60 mV on the schematic, so the drawing adds almost nothing. The figures follow the level of `vcasq`, which sets the ladder sinks' drains: with its follower at Nx=10 and no emitter resistor this drawing read 2.04, 11.54 and 12.15 mV, and on the schematic with the follower at Nx=4 1.72, 12.18 and 11.66 mV.

The preamp bench of commit 94592ad also printed its bandwidth:

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 2.95 GHz | 3.65 GHz |
| slow | 2.64 GHz | 3.19 GHz |
| fast | 3.31 GHz | 4.23 GHz |

Each output carries 19.7 fF of wiring on top of the 23 fF load, 4.0 fF of it between outp and outn, which counts twice for a differential signal. Each input carries 19 fF, and 2.7 fF of it lies between the input and the output that its Miller cap ties it to, which adds to the neutralization. With these 2.7 fF taken out of the netlist the bandwidth at tt falls from 2.95 to 2.80 GHz, and without any wiring it is the schematic's 3.65 GHz. A trial drawing that shared one pair of collector buses between the two rows cut the output wiring to 16.2 fF but also the input-to-output coupling to 1.5 fF, and read 2.87 GHz, so it was not kept.

| Cell | Area | Wiring capacitance |
|---|---|---|
| efold_fold | 35849 um2 | 1347 fF |
| efold_preamp | 2396.5 um2 | 91.9 fF |
| efold_interp | 1056.0 um2 | 53.8 fF |

The folder is 234.9 um by 152.6 um, against 209.6 um by 153.9 um with 0.4 mA tails. The tails along the rows add 12.7 um a side. The tails of the lowest row no longer reach below it, which saves 3.7 um at the bottom, and folder B's bleeds reach 2.4 um above the vcc bar.

## The converter on the extracted core

With the layout keys in signoff/errfreefold.toml, every bench of the converter simulates the three cells as extracted (capacitance only), while the wire loads of efold_front stay on the nets between blocks. Figures from `signoff sim` runs of 2026-12-20 on the stacked ladders (commit a8af505), at tt without mismatch:

| Bench | Netlist | Result |
|---|---|---|
| fold_step | schematic | tau_fold 46.35 ps, tau_ring 62.83 ps, tau_preamp 24.32 ps |
| fold_step | all three cells extracted | tau_fold 67.15 ps, tau_ring 87.49 ps, tau_preamp 39.47 ps |
| fold_step | all three cells extracted, single-finger tail units (commit 94592ad) | tau_fold 67.11 ps, tau_ring 87.56 ps, tau_preamp 39.51 ps |
| power | all three cells extracted, single-finger tail units (commit 94592ad) | 250.95 mW, 32.1 s of CPU to the start and 121.5 s for the run |
| sine1g9 | all three cells extracted | 3.665 bits (start_settled 0) |

The sine_1g9 row (at least 3.5 bits) is met on the extracted core with this drawing, against 3.143 bits with the previous one. The folder still settles 21 ps slower than its schematic (see the note on ENOB at 1.9 GHz on the extracted core).

The figures below come from the previous drawing of the folder (20 um ladders at 2 mA, commit 5532b60), at tt without mismatch:

| Bench | Netlist | Result |
|---|---|---|
| dnl | all three cells extracted | DNL 0.0198 LSB, INL 0.0291 LSB, LSB 50.40 mV |
| sine1g9 | schematic | 3.925 bits |
| sine1g9 | efold_preamp extracted | 3.847 bits |
| sine1g9 | efold_fold and efold_interp extracted | 3.368 bits |
| sine1g9 | all three cells extracted | 3.143 bits |
| sine1g9 | efold_interp and the previous drawing of efold_fold extracted | 3.403 bits |

The sine_1g9 row of the converter (at least 3.5 bits at 1906.25 MHz) is missed on the extracted core. The runs with one cell at a time were made with scratch copies of the configuration under build/, and they put most of the loss in the folder and the ring, with the previous drawing of the folder as well (see the note on ENOB at 1.9 GHz on the extracted core). The preamp of sixteen units costs 0.08 bits of it. The run with all three cells extracted also started from an unsettled operating point (start_settled 0), and the one with the previous folder likewise.

These rows come from the drawing before this one (one preamp row of eight units, each folder tail as one device a side), from `signoff sim` runs of 2026-12-20, and were not run again:

| Bench | Where | Extracted | Schematic |
|---|---|---|---|
| bw | slow, -20 C | 14.10 GHz, 0.29 dB peaking | 12.37 GHz, no peaking |
| bw | slow, 85 C | 12.35 GHz, 0.19 dB peaking | 11.04 GHz, no peaking |
| ramp | tt, -20 C | no missing code or reversal, error 1 LSB, Vce at most 1.475 V, one OTR error, pins valid 80.4 ps before and 169.2 ps after the edge | the same codes, OTR error and pin timing, Vce at most 1.477 V |

The extraction raises the track bandwidth and adds a little peaking; its cause was not traced, and the row holds either way. The Vce probes of benches/vce_probes.py name collector and emitter nets, which the extraction keeps, so they resolve inside the extracted cells unchanged. The extraction costs CPU: dnl took 42 s on this drawing, sine1g9 13 minutes with all three cells extracted against 9 minutes on the schematic.

## Wire resistance

The default extraction keeps capacitance only, so every strap and tap is a perfect short in the netlist that the rows simulate. The DNL and INL rows need the resistance of the ladders (design review case S3), and `parasitics = "rc"` was tried on efold_fold for them, in scratch copies of both configurations.

Magic extracted the folder with resistance in about 6 s. Its first use found a real fault: the ladder sinks sat 46 mV above vss, through one small via stack, and the ladder carried 1.6 mA instead of 2.0 mA (see the note on the ladder sinks lifted off vss). With the vss plane in place, the sinks sit 1.3 to 1.7 mV up and the fold_dc bench at tt reads 4.60 mV against 0.62 mV with capacitance only.

The rest of that 4.60 mV does not come from the drawing. In the RC netlist every inner ladder tap is tied by 0.001 ohm to one end of its strap, with the whole 0.58 ohm of strap and contact rows on the other side, and the end is not the same for every tap. The taps p0 and n0 land on the follower's side of its via stack, 2.24 ohm from the first segment. So some steps carry no strap and others two or more, where the drawing gives every step exactly one. On the converter, the dnl bench at tt without mismatch read 0.0746 LSB DNL and 0.0811 LSB INL with efold_fold in RC, against 0.0195 and 0.0287 with capacitance only, and took 55 s of CPU against 43 s.

Magic does not count the contact resistance of rppd twice. The RC netlist marks the segments with postsim=1, for which the kit's model drops rqrc/w of its end resistance (0.225 ohm an end on a 20 um ladder segment, 2.25 ohm on a 2 um ring segment), while Magic adds the contact rows themselves (about 0.26 ohm on a ladder segment, and the 2.6 ohm an end that was seen on the ring). The two segments that end on p8 and n8, where Magic did not split the net, miss the flag and keep their whole end resistance, 0.45 ohm more than the others.

### The stacked ladder

The RC extraction was tried again on the stacked ladder, with `parasitics = "rc"` on efold_fold in scratch copies of both configurations. It repeats both faults of the earlier trial. Magic's resistance extraction gives an npn13G2 no place for its pins, so it hangs every transistor pin of a net on one node of the net's resistor network. On p0 and n0 that node is the label that signoff puts on the follower's first emitter finger, 1.70 ohm from the first segment through the follower's via stacks (1.64 ohm on the drawing with the wide feeds). The pair bases therefore sit on the follower's side of its via stack in the netlist. In the drawing they hang on the tap's own Via1 to Via3 stack at the inner end of the strap, 12.6 um from the follower's via array, and their Metal3 run never touches the follower's plate. On the inner taps the node is tied by 0.001 ohm to one of the strap's two contact rows, with both rows (0.257 ohm) on the other side, and the side is not the same for every tap. A step of the P ladder then carries 0, 0.257 or 0.514 ohm where the drawing gives each step two contact rows. The segments at p8 and n8 still miss the postsim flag.

| Run at tt, commit 2012b29 (wide feeds) | efold_fold netlist | Result |
|---|---|---|
| fold_dc (core configuration) | capacitance only | 1.08 mV, folder B's outer crossings at +-400.5 mV |
| fold_dc (core configuration) | RC | 10.51 mV, folder B's outer crossings at +-410.5 mV |
| dnl, `--samples 0` | capacitance only | DNL 0.0199, INL 0.0294 LSB |
| dnl, `--samples 0` | RC | DNL 0.0942, INL 0.0942 LSB |
| dnl, `--samples 0`, diagnostic copy | RC, pair bases of p0 and n0 moved to the segment's side of the 1.64 ohm | DNL 0.0255, INL 0.0423 LSB |
| dnl, 20 seeds | capacitance only | worst DNL 0.2418, INL 0.2874 LSB (sample 10) |
| dnl, 20 seeds | RC | worst DNL 0.2868 (sample 8), INL 0.3595 LSB (sample 10), two seeds above 0.3 |
| dnl, 20 seeds, diagnostic copies | RC, pair bases of p0 and n0 moved as above | worst DNL 0.2271, INL 0.2837 LSB (sample 10) |

The diagnostic copies were run by hand with ngspice on copies of the run folders and are not part of the project. The same drawing before the wide feeds (commit 9754bd4) read 10.81 mV on fold_dc with RC, and 3.16 mV with the end pairs moved to the segment's side, where folder A's crossing at +300 mV still sits 3.2 mV out because of the inner taps. The RC netlist therefore cannot stand for the ladder's resistance in the DNL and INL rows, and that item stays on the pending list as a tool item. It also costs CPU. The sine bench at tt (`signoff sim` with `-j 1`) took 297.0 s of transient CPU with efold_fold in RC against 273.7 s with capacitance only on commit 9754bd4, and 326.1 s against 274.7 s on commit 2012b29, so RC adds 8.5 to 19 % while the machine was shared. Every converter bench therefore keeps the capacitance-only extraction. On commit 2012b29 the sine bench reads 3.819 bits with capacitance only and 3.656 bits with the folder in RC.

In its place, benches/strap_inl.py builds both ladders from the schematic's 9.375 ohm step, less the kit's contact share, and the steps and feeds that the layout script prints, and gives the transition levels with their DNL and INL and each ladder's whole resistance. For the drawn core it reads 0.0044 LSB for both and 74.52 ohm from follower to cascode, and `tests/test_layout.py` holds it under 0.01 LSB. Every inner step is alike, so only the end steps move a level, by 0.05 ohm of ladder current. The same line model on the end feeds as first drawn, from the middle 14.8 um of the strap, gives about -0.13 ohm at each end and 0.012 LSB (a one-off script, not kept). As a check on the method, 4.5 ohm added to the first step of the P ladder gives 0.22 LSB of INL. The ring's straps are equal as well (0.168 ohm on 600 ohm), so its crossings stay halfway between the folders'.
