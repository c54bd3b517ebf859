# errfreefold datasheet

errfreefold is a 4-bit, 4 GS/s analog-to-digital converter hard macro for IHP SG13G2, made to digitize the return pulses of a pulsed LiDAR receiver. It is a folding and interpolating converter built on npn13G2 bipolar transistors and runs from one 3.3 V supply. A switched-emitter-follower track-and-hold feeds two folders, a 2x resistive interpolation ring and four fine comparators, and a coarse quantizer keeps the MSB aligned with the fine code. Inputs beyond full scale are clamped to code 0 or 15 and flagged on OTR. The input is DC coupled and differential, the clock is differential CML, and the code leaves on CML pins two clock cycles after its sample. The floorplan estimate is about 400 x 350 um.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | input | common mode VCC - 1.3 V, +-400 mV differential full scale | analog input, DC coupled, no on-chip termination |
| CLKP, CLKN | input | CML, common mode VCC - 0.3 V, 600 mV peak-to-peak differential | sampling clock, the sample is taken at the rising edge of CLKP |
| IREF | input | 100 uA into the pin, which sits at about 1.02 to 1.09 V | reference current for every tail and sink, and with them full scale |
| D3P, D3N to D0P, D0N | output | CML, 300 mV a side, high at VCC and low at VCC - 0.3 V | output code, offset binary, D3 is the MSB |
| OTRP, OTRN | output | CML, as D | out of range, asserted with D at 0000 or 1111 |
| VCC | supply | 3.0 to 3.6 V | supply |
| VSS | supply | 0 V | ground and substrate |

Every differential pin pair reads 1 when its P pin is above its N pin. The IREF pin voltage is the gate voltage of the mirror's reference device at slow, tt and fast (note on the folder crossings at the corners).

## Transfer function

With Vid = VINP - VINN, the code is 8 + floor(Vid / 50 mV), limited to 0 to 15. The transitions lie at (k - 8) x 50 mV for k = 1 to 15, so code 0 covers everything below -350 mV and code 15 everything from +350 mV up. OTR is asserted when the sampled input lies beyond +-400 mV. For example, Vid = +120 mV gives code 10 (1010), and Vid = -600 mV gives code 0 with OTR asserted.

## Operating conditions

| Parameter | Condition |
|---|---|
| supply VCC | 3.0 to 3.6 V, 3.3 V typical |
| temperature | -20 to 85 C |
| IREF | 100 uA from the host, made from its bandgap across an rppd resistor (1.2 V over 12 kOhm in every testbench), so that full scale tracks the on-chip resistors |
| input common mode | VCC - 1.3 V |
| input full scale | +-400 mV differential, 50 mV an LSB |
| input beyond full scale | up to +-800 mV differential, clamped to code 0 or 15 |
| input source | 50 ohm a side |
| clock | 4 GHz, CLKP high for 45 to 55 % of the period, each side between VCC - 0.45 V and VCC - 0.15 V through 50 ohm, 25 ps 20 to 80 % edges |
| output load | 50 fF on each pin |

After power-up the bias lines charge from IREF through their filters, and conversions taken a microsecond after VCC and IREF arrive are wrong. The time after which the codes are right has not been measured.

These are the conditions under which the testbenches drive the macro. The full-scale figure assumes an IREF that follows the rppd corner. With a fixed current, full scale moved from 357 to 445 mV over the resistor corners and temperature (design review, case R5). The benches run at three corners, and rows that name a temperature run at -20 and 85 C at each of them:

| Corner | MOS | HBT, rppd, cap_cmim | VCC | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 27 C |
| slow | ss | wcs | 3.0 V | -20 C |
| fast | ff | bcs | 3.6 V | 85 C |

## Timing

The input is sampled at the rising edge of CLKP, which starts the 125 ps hold phase. The comparators decide about 30 ps after the falling edge that ends it (27 ps at fast, 36 ps at slow), when the fine channels have settled and before the next track value reaches them. The fine channels' settling time is the hold phase plus that delay, so the host must hold CLKP high for at least 45 % of the period. Before the folder's tails were doubled, 45 % read 3.678 bits at 1906.25 MHz at slow against 3.757 at 50 % (sine1g9 bench with 112.5 ps of CLKP high, `signoff sim` of a scratch copy, commit a43fd5c, extracted core). The present circuit reads 3.837 bits at 50 % there and was not run at 45 %. A longer high phase adds settling time, since the latch and the next track value both follow the falling edge, but shortens the track phase. Before the delay stages, 55 and 60 % read 3.40 and 3.58 bits at 1968.75 MHz at slow against 3.07 at 50 % (design review, case T3). Only 45 and 50 % were run on the delayed latch, so 45 to 55 % is the range we state. The output flip-flops load one cycle later, so D and OTR change just after a falling edge of CLKP, and the code of the sample taken at rising edge n is captured by the host at rising edge n + 2. The latency is two cycles at every corner and temperature of the ramp bench (CI run of commit 1180ad5, 2026-12-21).

The ramp bench reads the pins at each rising edge of CLKP and reports the least time from the last change of any of D and OTR to that edge (valid before) and from the edge to the next change (valid after). The project holds both at no less than 50 ps at every corner, to leave room for the host's capture flip-flops and clock skew. Figures from the CI run of commit 1180ad5 on 2026-12-21, extracted core, with 50 fF on each pin:

| Corner | Temperature | Valid before the rising edge | Valid after the rising edge |
|---|---|---|---|
| tt | -20 C | 81.2 ps | 168.4 ps |
| tt | 85 C | 78.5 ps | 170.8 ps |
| slow | -20 C | 74.9 ps | 174.7 ps |
| slow | 85 C | 71.6 ps | 178.0 ps |
| fast | -20 C | 86.7 ps | 163.1 ps |
| fast | 85 C | 84.9 ps | 164.5 ps |

## Results

| Figure | Limit | tt | slow | fast | Netlist | Bench |
|---|---|---|---|---|---|---|
| ramp: missing codes, worst of -20 and 85 C | 0 | 0 (-20 C and 85 C) | 0 (-20 C and 85 C) | 0 (-20 C and 85 C) | extracted | ramp |
| ramp: reversals | 0 | 0 (-20 C and 85 C) | 0 (-20 C and 85 C) | 0 (-20 C and 85 C) | extracted | ramp |
| ramp: largest code error (LSB) | at most 1 | 1 (-20 C and 85 C) | 1 (-20 C and 85 C) | 1 (-20 C and 85 C) | extracted | ramp |
| HBT Vce maximum (V) | at most 1.5 | 1.4518 (-20 C) | 1.4426 (-20 C) | 1.4215 (-20 C) | extracted | ramp |
| pins valid before the CLKP edge (ps) | at least 50 | 78.5 (85 C) | 71.6 (85 C) | 84.9 (85 C) | extracted | ramp |
| pins valid after the CLKP edge (ps) | at least 50 | 168.4 (-20 C) | 174.7 (-20 C) | 163.1 (-20 C) | extracted | ramp |
| wrong OTR flags a ramp | 0 (pending) | 3 (85 C) | 2 (-20 C and 85 C) | 5 (85 C) | extracted | ramp |
| track bandwidth (GHz) | at least 3 | - | 11.47 (85 C) | - | extracted | bw |
| hold droop at 85 C (LSB) | at most 0.25 | 0.0133 (85 C) | 0.0112 (85 C) | 0.0087 (85 C) | extracted | droop |
| power (mW) | at most 280 at tt | 268.6 | 217.8 (3.0 V, -20 C) | 328.1 (3.6 V, 85 C) | extracted | power |
| DNL, worst of 20 seeds, with the ladders' wire resistance (LSB) | at most 0.3 | 0.1257 | 0.1162 | 0.1546 | extracted | dnl |
| INL, worst of 20 seeds, with the ladders' wire resistance (LSB) | at most 0.3 | 0.2335 | 0.1988 | 0.2867 | extracted | dnl |
| supply rejection at 100 MHz, worst of 20 seeds (dB) | at least 34 | 40.46 | - | - | extracted | psrr |
| ENOB, 531.25 MHz, 128 conversions (bits) | at least 3.5 | 3.940 | - | - | extracted | sine |
| ENOB, 1906.25 MHz, 128 conversions (bits) | at least 3.5 (project) | 3.880 | 3.837 | 3.670 | extracted | agree at tt, sine1g9 at slow and fast |
| logic: wrong codes over every comparator pattern | 0 | 0 | 0 | 0 | schematic | logic |
| logic: setup slack (ps) | at least 0 | 180.0 | 172.9 | 185.8 | schematic | logic |
| ENOB at 1899.41 MHz, 50 mV at 250 MHz on VCC (bits) | at least 3.5 | 3.739 | 3.622 | 3.709 | model | model |
| ENOB at 1899.41 MHz without the aggressor (bits) | at least 3.7 (stretch) | 3.742 | 3.631 | 3.712 | model | model |
| ENOB at 1899.41 MHz at the DC levels alone (bits) | at least 3.5 (project) | 3.980 | 4.004 | 3.734 | model on a DC sweep | model_static |
| model against transistors at 531.25 MHz (bits) | at most 0.25 | 0.017 | 0.028 | 0.001 | model and extracted | agree |
| model against transistors at 1906.25 MHz (bits) | at most 0.1 at tt (project, pending) | 0.110 | 0.179 | 0.035 | model and extracted | agree |
| front-end noise, input-referred (uV rms, estimate) | printed | 454 | 399 | 529 | model | model |
| efold_clk jitter (fs rms, estimate) | printed | 92 | 102 | 82 | model | model |
| supply coupling (% of the level a volt of VCC) | printed | 4.91 | 11.10 | 3.25 | model | model |
| 5 GS/s ramp: missing codes, largest error (LSB) | 0, at most 1 (stretch) | 0, 1 | - | - | extracted | ramp5g |

Figures that include noise come from ngspice .noise analyses rather than from the transient runs, in which the devices are silent, so they are estimates. Rows that name a temperature give the worse of -20 and 85 C at that corner. "Extracted" means the drawn core from its capacitance-only extraction and every other block from its schematic with the wire loads of the floorplan. The model rows come from the model of the converter (doc/model.md), whose parameters its own bench takes from block runs at the same corner.

All figures at tt, and every figure at slow and fast that names no other run, come from one CI run, `.ci/run` in a clean clone of commit 1180ad5 on 2026-12-21 (`signoff run` of signoff/errfreefold.toml). The power and the agreement figures at slow and fast come from `signoff sim signoff/errfreefold.toml agree power --corner slow,fast` on the same commit, since the power row is judged at tt alone and the agreement bench runs at tt in CI. A host that budgets its supply should take the fast corner's 328 mW at 3.6 V and 85 C. DNL and INL run their 20 mismatch seeds at every corner. They are largest at fast, where the pairs' offsets, which grow with absolute temperature, meet the folder gain, which falls with it (note on DNL and INL at the fast corner). The OTR row is the one row of the specification's converter still open: its flag follows full scale, which moves by -4 % to +6 % over corner and temperature, while the codes on either side of it are right (note on the OTR threshold in doc/). The model's 4096 conversions at 1899.41 MHz lose less than 0.01 bit to the aggressor. At 1906.25 MHz the model reads 0.11 bit below the transistor converter at tt and 0.18 bit below at slow on the same 128 samples, so its figures there understate the converter, and at 531.25 MHz it reads within 0.03 bit at every corner (doc/model.md).

## Model of the converter

The Python model in model/ stands for the converter where a transistor run would be too long, as in the 4096-conversion records of the ENOB rows. It samples at the T/H's hold edge with the source's 200 fs and efold_clk's jitter, passes the track-mode response, droops and takes feed-through during hold, weighs in the next track value that reaches the preamps before the masters latch, lets each fine channel settle through its own delay and pole, adds thermal noise and supply coupling at the comparators, and decides with the levels of a DC sweep through the encoder's own equations. doc/model.md gives every term and where it comes from. A host can run it on its own records with the parameters of a model bench run (params.json), for example:

```
python3 -c "from model import adc; p = adc.load_parameters('build/signoff/errfreefold/spec/model/tt/params.json'); \
print(adc.enob_of(p, adc.Tone(cycles=1945, count=4096), aggressor=True))"
```

## Behavioural view

behav/errfreefold.sv is a SystemVerilog model of the converter for the host's digital simulation: real-valued VINP and VINN, CLKP, D[3:0] and OTR, with the same sampling edge and two-cycle latency as the transistor converter, the clamp and OTR at +-400 mV, and the fifteen thresholds and an offset as parameters. D and OTR are unknown until two rising edges have passed. Its default clock-to-output delay (20 ps after the falling edge) gives a wider valid window than the transistors do; set CLOCK_TO_OUTPUT to 54.5 ps for a setup check and to 38.3 ps for a hold check to see the converter's narrowest window. doc/behavioural-view.md gives its ports, parameters and Icarus testbench.

## Plots

"Extracted core" below means that efold_fold, efold_interp and efold_preamp were simulated from their capacitance-only extraction and every other block from its schematic with the wire loads of the floorplan, which is how every converter testbench runs. `make plots` draws the first four plots again from the run folders that a `signoff run` leaves in build/signoff/errfreefold/spec.

### Static linearity

![DNL and INL of the 20 mismatch samples](dnl_inl.png)

DNL of every code and INL of every transition for the 20 mismatch samples of the dnl bench at tt, from DC transition levels with the T/H in track, against the specification's limit of 0.3 LSB (doc/dnl_inl.png, dnl bench, CI run of commit 1180ad5, 2026-12-21, extracted core). The table above gives the worst seed at slow and fast as well.

### Spectrum

![spectrum of a 531.25 MHz sine](sine_spectrum.png)

Spectrum of 128 conversions of a 531.25 MHz sine at -0.5 dBFS, read at the output pins of the whole converter at 4 GS/s (doc/sine_spectrum.png, sine bench at tt, CI run of commit 1180ad5, 2026-12-21, extracted core).

### Track-mode bandwidth

![track-mode response](track_response.png)

Differential gain from VINP and VINN to the T/H output in track mode, relative to its value at 10 MHz, with the T/H output loaded by the folders and the coarse block (doc/track_response.png, bw bench at slow, -20 and 85 C, CI run of commit 1180ad5, 2026-12-21, extracted core).

### ENOB against input frequency

![ENOB of the model and of the transistor converter against input frequency](enob_frequency.png)

ENOB of the model over 4096 conversions of coherent tones at -0.5 dBFS, with its noise terms off, with noise and jitter (estimates from .noise), and with 50 mV at 250 MHz on VCC as well; the transistor converter's ENOB over 128 conversions at 531.25 and 1906.25 MHz, and the model without noise on the same 128 samples (doc/enob_frequency.png, model and agree benches at tt, CI run of commit 1180ad5, 2026-12-21, model parameters from the extracted core). The three model curves lie within 0.01 bit of each other. At 1906.25 MHz the transistor converter reads 0.11 bit above the model on the same samples. A record of 128 conversions scatters by several hundredths of a bit from tone to tone, so the model's curve and its points on the same samples differ by that much.

### Layout of the core

![efold_fold, efold_interp and efold_preamp as drawn](core_layout.png)

efold_fold on the left, efold_interp in the middle and efold_preamp on the right, as drawn by layout/core.py (doc/core_layout.png, written by `make layout-picture` from the GDS of commit 1180ad5).
