# errfreefold

errfreefold is a 4-bit, 4 GS/s folding and interpolating ADC hard macro for IHP SG13G2, built on npn13G2 bipolar transistors and one 3.3 V supply. It digitizes the return pulses of a pulsed LiDAR receiver. It carries the bipolar converter of "A 4 GS/s 4 bit ADC with 3.8 GHz analog bandwidth in GaAs HBT technology" over to SG13G2: a switched-emitter-follower track-and-hold, two folders with a 2x resistive interpolation ring, four fine comparators and a coarse quantizer whose gate e = (not a + c) d keeps the MSB aligned with the fine code. Two more coarse comparators clamp inputs beyond full scale to code 0 or 15 and set OTR.

Every block is a hand-written SPICE subcircuit in cells/, built only from the kit's npn13G2, sg13_hv_nmos, rppd, rhigh and cap_cmim. The core (efold_fold, efold_interp and efold_preamp) is drawn by one klayout.db script, layout/core.py, and every converter bench simulates its capacitance-only extraction. The other blocks are simulated from their schematics with the wire loads of the floorplan in doc/blocks.md.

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

The figures below come from one CI run, `.ci/run` in a clean clone of commit 1180ad5 on 2026-12-21 with Debian's own python3 first on the PATH and an empty HOME (`signoff run` on both configurations in signoff/). "Extracted" means that efold_fold, efold_interp and efold_preamp were simulated from their capacitance-only extraction and every other block, the ladder sinks of efold_lsink among them, from its schematic, which is how every converter bench runs. "Model" means the Python model in model/, whose bench takes its parameters from its own block runs at the same corner (doc/model.md). The core cells' own rows come from the configuration of the drawn core. doc/datasheet.md gives the figures corner by corner.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| ramp, missing codes | 0 | 0 codes | every corner at -20 and 85 C | extracted | met |
| ramp, reversals | 0 | 0 steps | same | extracted | met |
| ramp, code error | at most 1 LSB | 1 LSB | same | extracted | met |
| HBT Vce | at most 1.5 V | 1.4518 V | tt -20 C | extracted | met |
| DNL, 20 seeds, with the ladders' wire resistance | at most 0.3 LSB | 0.1546 LSB (0.1257 tt, 0.1162 slow) | fast | extracted | met |
| INL, 20 seeds, with the ladders' wire resistance | at most 0.3 LSB | 0.2867 LSB (0.2335 tt, 0.1988 slow) | fast | extracted | met |
| track bandwidth | at least 3 GHz | 11.471 GHz | slow 85 C | extracted | met |
| supply rejection at 100 MHz, 20 seeds | at least 34 dB | 40.46 dB | tt | extracted | met |
| hold droop | at most 0.25 LSB | 0.0133 LSB | tt 85 C | extracted | met |
| power | at most 280 mW | 268.6 mW | tt | extracted | met |
| ENOB, 531.25 MHz sine | at least 3.5 bits | 3.940 bits | tt | extracted | met |
| logic errors, every comparator pattern | 0 | 0 codes | every corner | schematic | met |
| logic setup slack | at least 0 ps | 172.9 ps | slow | schematic | met |
| pins valid before the CLKP edge (project row) | at least 50 ps | 71.6 ps | slow 85 C | extracted | met |
| pins valid after the CLKP edge (project row) | at least 50 ps | 163.1 ps | fast -20 C | extracted | met |
| wrong OTR flags on the ramp (project row) | 0 | 5 conversions | fast 85 C | extracted | pending |
| ENOB, 1906.25 MHz sine (project rows) | at least 3.5 bits | 3.670 bits (3.880 tt, 3.837 slow) | fast | extracted | met |
| 5 GS/s ramp (stretch): missing codes, reversals, code error | 0, 0, at most 1 LSB | 0, 0, 1 LSB | tt | extracted | met |
| ENOB at 1.9 GHz with 50 mV at 250 MHz on VCC, 4096 conversions | at least 3.5 bits | 3.622 bits | slow | model | met |
| ENOB at 1.9 GHz without the aggressor (stretch) | at least 3.7 bits | 3.631 bits | slow | model | missed (stretch) |
| ENOB at 1.9 GHz at the DC levels alone (project row) | at least 3.5 bits | 3.734 bits | fast | model on a DC sweep | met |
| model against transistors at 531.25 MHz, noise off | at most 0.25 bit | 0.017 bit | tt | model and extracted | met |
| model against transistors at 1906.25 MHz, noise off (project row) | at most 0.1 bit | 0.110 bit | tt | model and extracted | pending |
| preamp gain (drawn core) | 3.5 to 5.5 | 3.675841 | fast | extracted | met |
| ring crossings (drawn core) | exactly 17 | 17 | tt | extracted | met |
| ring crossing error (drawn core) | at most 1 mV | 0 mV | tt | extracted | met |
| folder crossing error (drawn core) | at most 2 mV | 13.6258 mV (1.2268 tt) | slow | extracted | pending |
| DRC, LVS of efold_fold, efold_interp, efold_preamp | 0 errors, match | 0, match | | drawn | met |

The comparator masters latch about 30 ps after the T/H returns to track (27 ps at fast, 36 ps at slow), through two RC-loaded stages ahead of the comparator tree in efold_clk. The drawn folder and ring are still settling at the end of hold, and the next track value needs 45 ps or more to reach the preamps, so the later latch took the transistor converter at 1906.25 MHz from 3.021 to 3.757 bits at slow and from 3.620 to 3.866 at tt (note on the drawn core at the slow corner in doc/). It leaves 10 to 15 ps of late-latch margin at fast and 10 to 20 ps at slow on the skew bench, short of the 20 ps aim, which stands on the pending list (note on the comparator latch instant). The datasheet therefore asks the host for a clock with CLKP high for 45 to 55 % of the period. At fast the 1.9 GHz figure stays near 3.65 to 3.69 bits for any latch instant in the window, because its levels follow a full scale about 6 % wide there. The model takes each fine channel as its ring tap's DC curve through a delay and a pole, fitted on a full-scale sine of the front end (doc/model.md). It reads within 0.02 bit of the transistor converter at 531.25 MHz, but at 1906.25 MHz it reads 0.11 bit below the transistors at tt and 0.28 bit below at slow, since the folder gain was doubled, so the project's row on that gap stands on the pending list with four recorded attempts at the fit (note on DNL and INL at the fast corner). The binding model row is met at every corner with that pessimistic model (3.622 bits at slow), and the stretch row at 1.9 GHz without the aggressor is missed at slow (3.631 against 3.7).

The OTR row and the folder-crossing row of the drawn core stand on the pending list (signoff/pending), with the analysis and three recorded attempts each in the notes on the OTR threshold and on the folder crossings at the corners in doc/. Both follow the converter's full scale, which moves with corner and temperature, while the codes on either side of the OTR threshold are right. DNL and INL run their 20 seeds at tt, slow and fast. The folder's pairs run on 0.8 mA tails, and a 1.2 mA bleed resistor from VCC into each folder cascode emitter keeps the loads at 380 ohm, so the folder gain is twice what 0.4 mA tails gave and the preamps' and latches' offsets count a quarter as much. INL is met at fast with little margin (0.2867 LSB), because the folder pairs' own offsets, which grow with absolute temperature, carry about 70 % of what is left (note on DNL and INL at the fast corner). The DNL and INL rows add the level moves of the drawn ladders' straps, contact rows and end taps, which layout/core.py prints from the drawn boxes, because Magic's RC extraction hangs the pair bases of a net on one node and misplaces the taps (note on the ladder's end taps). The converter's input-referred offset over the 20 seeds at the three corners is at most 28.5 mV, and the T/H's own at most 13.7 mV (dnl bench, extracted). The latency is two clock cycles at every corner. The model's noise and jitter terms are estimates from .noise (454 uV and 92 fs at tt). The planted faults are all caught: the MSB gate's inputs exchanged (logic errors), a hold capacitor ten times too large (bandwidth), folder A's +300 mV pair on the taps of folder B's outer pair (the model's ENOB at the DC levels alone) and a ring tap strap drawn to the wrong node (LVS of the core). The figure below is doc/sine_tt.png, written by `benches/plot_sine.py` from the sine record of that CI run. doc/datasheet.md has the spectrum.

![codes and spectrum of the 531.25 MHz sine](doc/sine_tt.png)

The core as drawn, efold_fold on the left, efold_interp in the middle and efold_preamp on the right (doc/core_layout.png, written by `make layout-picture`). The note on the layout of the core in doc/ describes it.

![the drawn core](doc/core_layout.png)

CI (`.ci/run` in that clean clone) took 21 minutes of wall time on eight cores and 126.4 CPU-minutes in all (user and system time of the whole run), under the 150 CPU-minutes that a 2-core machine allows. The costliest benches in CPU-minutes, summed from their simulations' own counts, were ramp 32.5 (6 runs, the longest 9.1 at fast and -20 C), psrr 19.2 (20 runs), dnl 13.9 (60 runs, 20 seeds at each corner), sine1g9 13.1 (2 runs, slow and fast), agree 12.4 (1 run, two transistor sines beside the model's block decks), model 10.8 (3 runs), sine 5.5 and droop 5.2 (3 runs). With the vcasq follower at Nx=10 the converter's operating point converges at ff without the failed starts that cost minutes before, and every dnl seed runs as it stands. CI runs of the same circuits have differed by a fifth to a quarter in CPU on this machine. The note on the CI budget in doc/ says what was cut and what is left.

## Set-up

The tools come with the machine: ngspice 45, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and `signoff`. The Python packages in requirements.txt are installed by make into a virtual environment, build/venv, because Debian's own python3 refuses `pip install` outside one (PEP 668). On Debian that needs the python3-venv package, which .ci/run installs when it is missing.

```
make converter
make test
```

Every make target puts build/venv/bin first on the PATH, so the `python3` of the bench commands in signoff/ is the venv's too. To run `signoff sim` by hand, do the same first (`export PATH=$PWD/build/venv/bin:$PATH`). `make converter` runs the whole converter at typical on a 531.25 MHz sine, prints its codes and ENOB and writes the plot to build/sine_tt.png. `make test` runs the unit tests of the measurement scripts and the model, and the Icarus test of the behavioural view (`make behav` runs that alone, and needs Icarus Verilog, which .ci/run installs from Debian when it is missing). `make plots` draws the datasheet's plots again from the run folders that a `signoff run` leaves in build/signoff/errfreefold/spec. `make skew`, `make agree-corners` and `make crossed` run the longer sweeps that CI leaves out, the comparator latch margin at three corners, the model against the transistors at every corner and the blocks at the crossed corners (doc/skew.md, doc/model.md and doc/crossed-corners.md hold their results). CI (.ci/run) installs what is missing, runs `make test` and then `signoff run` on each configuration in signoff/, with build/venv/bin first on the PATH.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace. It runs every bench of signoff/errfreefold.toml at the corners of the specification and holds each figure to its limit, and signoff/errfreefold_core.toml checks the drawn core (DRC, LVS, extraction and one row for each cell at every corner). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints and which also names the parts not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, efold_top is the whole converter |
| benches/ | ngspice decks and the Python scripts that measure their records |
| layout/ | the klayout.db script that draws the core cells (`make layout`), their centroid check and picture |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| model/ | the Python model of the converter, its readers of the block runs and its command bench (`python3 -m model.bench model`, `static` or `agree`) |
| behav/ | the SystemVerilog behavioural view for the host's digital simulation, with its Icarus testbench in tests/behav/ |
| tests/ | unit tests of the measurement scripts and the model, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, port note from the GaAs design, block contract, design review table and notes on design failures |
