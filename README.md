# errfreefold

errfreefold is a 4-bit, 4 GS/s folding and interpolating ADC hard macro for IHP SG13G2, built on npn13G2 bipolar transistors and one 3.3 V supply. It digitizes the return pulses of a pulsed LiDAR receiver. It carries the bipolar converter of "A 4 GS/s 4 bit ADC with 3.8 GHz analog bandwidth in GaAs HBT technology" over to SG13G2: a switched-emitter-follower track-and-hold, two folders with a 2x resistive interpolation ring, four fine comparators and a coarse quantizer whose gate e = (not a + c) d keeps the MSB aligned with the fine code. Two more coarse comparators clamp inputs beyond full scale to code 0 or 15 and set OTR.

Every block is a hand-written SPICE subcircuit in cells/, built only from the kit's npn13G2, sg13_hv_nmos, rppd and cap_cmim. The core (efold_fold, efold_interp and efold_preamp) is drawn by one klayout.db script, layout/core.py, and every converter bench simulates its capacitance-only extraction. The other blocks are simulated from their schematics with the wire loads of the floorplan in doc/blocks.md.

```
 VINP/VINN --> efold_th --+--> efold_fold --> efold_interp --> 4 x efold_preamp --> 4 x comparator --+
 (50 ohm/side) buffer,    |    ladders,       8-tap ring       fine                (efold_latch x2) |
               SEF, CH,   |    folders A, B                                                         +--> efold_enc --> D[3:0], OTR
               buffer     |                                                                         |    XOR, MSB and clamp
                          +--> efold_coarse: offset ladders, 4 preamps, 4 comparators --------------+    gates, output flip-flops
 CLKP/CLKN --> efold_clk --> T/H switch, comparator latches, output flip-flops
 IREF -------> efold_bias --> every nMOS tail, cascode level and sink
```

## Results

The figures below come from one CI run, `.ci/run` in a clean clone of commit RUNCOMMIT on RUNDATE (`signoff run` on both configurations in signoff/, SIGNOFF OPEN). "Extracted" means that efold_fold, efold_interp and efold_preamp were simulated from their capacitance-only extraction and every other block from its schematic, which is how every converter bench runs. The core cells' own rows come from the configuration of the drawn core.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
RESULTS_TABLE

The OTR row and the folder-crossing row of the drawn core stand on the pending list (signoff/pending), with the analysis in the notes on the OTR threshold and on the folder crossings at the corners in doc/. Both follow the converter's full scale, which moves with corner and temperature, while the codes on either side of the OTR threshold are right. INL is met with little margin (note on INL margin). The converter's input-referred offset over the 20 seeds is at most CONVERTER_OFFSET mV, and the T/H's own at most THOLD_OFFSET mV (dnl bench, extracted). The latency is two clock cycles at every corner. The figure below is doc/sine_tt.png, written by `benches/plot_sine.py` from a sine record of the schematic.

![codes and spectrum of the 531.25 MHz sine](doc/sine_tt.png)

The core as drawn, efold_fold on the left, efold_interp in the middle and efold_preamp on the right (doc/core_layout.png, written by `make layout-picture`). The note on the layout of the core in doc/ describes it.

![the drawn core](doc/core_layout.png)

CI_COST

## Set-up

The tools come with the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and `signoff`. The Python packages are in requirements.txt.

```
python3 -m pip install -r requirements.txt && make converter
make test
```

`make converter` runs the whole converter at typical on a 531.25 MHz sine, prints its codes and ENOB and writes the plot to doc/sine_tt.png. `make test` runs the unit tests of the measurement scripts. `make skew` and `make crossed` run the longer sweeps that CI leaves out, the comparator latch margin at three corners and the blocks at the crossed corners (doc/skew.md and doc/crossed-corners.md hold their results). CI (.ci/run) runs `make test` and then `signoff run` on each configuration in signoff/.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace. It runs every bench of signoff/errfreefold.toml at the corners of the specification and holds each figure to its limit, and signoff/errfreefold_core.toml checks the drawn core (DRC, LVS, extraction and one row for each cell at every corner). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints and which also names the parts not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, efold_top is the whole converter |
| benches/ | ngspice decks and the Python scripts that measure their records |
| layout/ | the klayout.db script that draws the core cells (`make layout`), their centroid check and picture |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | unit tests of the measurement scripts, with their inputs in tests/cases/ |
| doc/ | block contract, design review table and notes on design failures |
