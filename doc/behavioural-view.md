# Behavioural view

The behavioural view (behav/errfreefold.sv, module `errfreefold`) stands in for the converter in the host's digital simulation. It takes the analog input as two real-valued ports in volts and converts their difference VINP - VINN with the converter's latency and output timing. The input is sampled at the rising edge of CLKP. The comparators decide at the following falling edge, and the output flip-flops load that decision at the falling edge one cycle later, so D[3:0] and OTR change CLOCK_TO_OUTPUT after a falling edge of CLKP. The host captures the code of a sample at the rising edge of CLKP two cycles after the sample was taken, as it does with the transistor converter.

For example, with a 4 GHz clock and a rising edge at 0 ps, the sample of that edge is decided at 125 ps, appears on D and OTR at 395 ps (the falling edge at 375 ps plus the default 20 ps) and is captured by the host at 500 ps. The pins then stay stable from 105 ps before that capture edge until 145 ps after it.

The code is the number of thresholds at or below the sampled value, so with the default thresholds it is 8 + floor(Vid / 50 mV). At or above CLAMP_HIGH the code is 15 with OTR set, and at or below CLAMP_LOW it is 0 with OTR set. OFFSET is added to VINP - VINN before the thresholds and the clamp levels are applied, so it shifts all of them alike, as an offset of the track-and-hold does. The thresholds must be given in ascending order. They can be set to the transition levels of a particular part or corner, for example to show the host's logic what a threshold moved by one LSB does.

D and OTR are unknown (X) until two rising edges of CLKP have passed, because the pipeline holds no sample before then. The view ignores the common mode, the supply, IREF, bandwidth, noise and jitter. It has no CLKN port, because only the edges of CLKP matter to it.

## Ports

| Port | Direction | Type | Description |
|---|---|---|---|
| VINP, VINN | in | real, volts | analog input, only VINP - VINN is converted |
| CLKP | in | logic | converter clock, sampled at its rising edge |
| D[3:0] | out | logic | offset binary code, D = 1 where DP is above DN |
| OTR | out | logic | over-range flag of the same sample |

## Parameters

| Parameter | Default | Unit | Description |
|---|---|---|---|
| THRESHOLD_1 to THRESHOLD_15 | (k - 8) x 0.05 for THRESHOLD_k | V | input at which the code reaches k |
| OFFSET | 0.0 | V | input-referred offset, added to VINP - VINN |
| CLAMP_LOW | -0.4 | V | at or below it the code is 0 and OTR is set |
| CLAMP_HIGH | 0.4 | V | at or above it the code is 15 and OTR is set |
| CLOCK_TO_OUTPUT | 20.0 | ps | delay from the falling edge of CLKP to a change of D and OTR |

The view declares its own time unit of 1 ps, so CLOCK_TO_OUTPUT is in picoseconds whatever the host's timescale. The host should not change VINP or VINN in the same time step as a rising edge of CLKP, because the order of the two events is then up to the simulator.

The default CLOCK_TO_OUTPUT makes the pins change earlier than the transistor converter does. In the CI run of commit 513dae9 (ramp bench, extracted core) the pins were valid at least 70.5 ps before the capture edge (slow, 85 C) and at least 163.3 ps after it (fast, -20 C). At a 250 ps period with the clock high for half of it, that places every pin change between 38.3 ps and 54.5 ps after the falling edge. A host that wants to see the converter's narrowest window can set CLOCK_TO_OUTPUT to 54.5 ps for its setup check and to 38.3 ps for its hold check.

## Testbench

The self-checking testbench (tests/behav/errfreefold_tb.sv, `make behav`, and tests/test_behav.py under `make test`) runs in Icarus Verilog with `iverilog -g2012`. It drives a slow ramp from -474 mV to +476 mV at 2.5 mV a conversion, the centre of every code, and steps to +800 mV and -800 mV. At every rising edge of CLKP it compares D and OTR with the clamped ideal code of the sample taken two edges earlier, and it checks that the outputs are unknown at the first two edges and change exactly CLOCK_TO_OUTPUT after a falling edge. Three views run side by side: one with the defaults, one with THRESHOLD_15 moved from 0.35 V to 0.4 V, and one with 20 mV of offset, each against its own expected codes. `make behav` on these files printed `PASS 1299 conversions checked` (433 conversions in each view) in Icarus 13.0, and the pytest tests passed in Icarus 13.0 and in Debian's Icarus 12.0. The pytest tests also build the default view wrongly (the moved threshold, a 130 ps output delay, swapped inputs, an inverted clock and three missed clock edges) and require that each of these runs fails.
