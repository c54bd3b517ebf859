// Behavioural view of the errfreefold converter for a host's digital simulation.
// The differential input is sampled at the rising edge of CLKP, the comparators
// decide at the next falling edge, and the output flip-flops load that decision on
// the falling edge one cycle later. D and OTR therefore change CLOCK_TO_OUTPUT after
// a falling edge, and the host captures a sample's code at the second rising edge
// after it. D and OTR stay unknown until the pipeline holds a sample.

module errfreefold #(
  // thresholds in volts, the code reaches k at THRESHOLD_k
  parameter real THRESHOLD_1 = -0.35,
  parameter real THRESHOLD_2 = -0.30,
  parameter real THRESHOLD_3 = -0.25,
  parameter real