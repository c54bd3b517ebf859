# errfreefold

errfreefold is a 4-bit, 4 GS/s folding and interpolating ADC hard macro for IHP SG13G2, built on npn13G2 bipolar transistors and one 3.3 V supply. It digitizes the return pulses of a pulsed LiDAR receiver. It carries the bipolar converter of "A 4 GS/s 4 bit ADC with 3.8 GHz analog bandwidth in GaAs HBT technology" over to SG13G2: a switched-emitter-follower track-and-hold, two folders with a 2x resistive interpolation ring, four fine comparators and a coarse quantizer whose gate e = (not a + c) d keeps the MSB aligned with the fine code. Two more coarse comparators clamp inputs beyond full scale to code 0 or 15 and set OTR.

Every block is a hand-written SPICE subcircuit in cells/, built only from the kit's npn13G2, sg13_hv_nmos, rppd and cap_cmim. The core is not laid out yet, so every figure below is from the schematic.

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

All figures come from the schematic: the CI run of 2026-12-20 on commit ede686a (`.ci/run` in a clean clone, `signoff run signoff/errfreefold.toml`, SIGNOFF OPEN). The core is not laid out, so the rows that the specification sets on the extracted core (DNL, INL, bandwidth) are judged on the schematic for now.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| ramp, missing codes | 0 | 0 | tt, slow, fast at -20 and 85 C | met |
| ramp, reversals | 0 | 0 | same | met |
| ramp, code error | at most 1 LSB | 1 LSB | same | met |
| HBT Vce | at most 1.5 V | 1.473 V | fast, -20 C | met |
| DNL | at most 0.3 LSB | 0.215 LSB | tt, 20 seeds | met |
| INL | at most 0.3 LSB | 0.286 LSB | tt, 20 seeds | met |
| track bandwidth | at least 3 GHz | 10.6 GHz | slow, 85 C | met |
| supply rejection at 100 MHz | at least 34 dB | 15.8 dB | tt, 20 seeds | pending |
| hold droop | at most 0.25 LSB | 0.013 LSB | slow, 85 C | met |
| power | at most 280 mW | 237.7 mW (72 mA) | tt | met |
| ENOB, 531.25 MHz sine | at least 3.5 bits | 3.975 bits | tt | met |
| logic errors, every comparator pattern | 0 | 0 | tt, slow, fast | met |
| logic setup slack | at least 0 ps | 173 ps | all corners | met |
| pin valid before the CLKP edge (project row) | at least 50 ps | 76.8 ps | slow, 85 C | met |
| pin valid after the CLKP edge (project row) | at least 50 ps | 158.7 ps | fast, -20 C | met |
| 5 GS/s ramp (stretch) | 0 missing, 0 reversals, 1 LSB | 0, 0, 1 LSB | tt | met |
| ENOB with supply aggressor, model agreement | | | | not built |

The sine bench also prints 3.906 bits at 1906.25 MHz at typical. The latency is two clock cycles at every corner. The figure below is doc/sine_tt.png, written by `benches/plot_sine.py` from the sine record of that run.

![codes and spectrum of the 531.25 MHz sine](doc/sine_tt.png)

The whole converter takes about 16 s of CPU per simulated nanosecond at typical (schematic, signoff sim of the power bench on 2026-12-20: 79 s for 5 ns). CI ran for 34 minutes on eight cores, most of it in the 68 ns sine bench, which starts late in the run.

## Set-up

The tools come with the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and `signoff`. The Python packages are in requirements.txt.

```
python3 -m pip install -r requirements.txt && make converter
make test
```

`make converter` runs the whole converter at typical on a 531.25 MHz sine, prints its codes and ENOB and writes the plot to doc/sine_tt.png. `make test` runs the unit tests of the measurement scripts. `make skew` and `make crossed` run the longer sweeps that CI leaves out, the comparator latch margin at three corners and the blocks at the crossed corners (doc/skew.md and doc/crossed-corners.md hold their results). CI (.ci/run) runs `make test` and then `signoff run` on each configuration in signoff/.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace. It runs every bench of signoff/errfreefold.toml at the corners of the specification and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints and which also names the parts not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, efold_top is the whole converter |
| benches/ | ngspice decks and the Python scripts that measure their records |
| layout/ | the klayout.db script that draws the core cells (`make layout`), their centroid check and picture |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | unit tests of the measurement scripts, with their inputs in tests/cases/ |
| doc/ | block contract, design review table and notes on design failures |
