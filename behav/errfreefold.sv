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
  parameter real THRESHOLD_4 = -0.20,
  parameter real THRESHOLD_5 = -0.15,
  parameter real THRESHOLD_6 = -0.10,
  parameter real THRESHOLD_7 = -0.05,
  parameter real THRESHOLD_8 = 0.0,
  parameter real THRESHOLD_9 = 0.05,
  parameter real THRESHOLD_10 = 0.10,
  parameter real THRESHOLD_11 = 0.15,
  parameter real THRESHOLD_12 = 0.20,
  parameter real THRESHOLD_13 = 0.25,
  parameter real THRESHOLD_14 = 0.30,
  parameter real THRESHOLD_15 = 0.35,

  // input-referred offset, clamp levels, output delay in ps
  parameter real OFFSET = 0.0,
  parameter real CLAMP_LOW = -0.4,
  parameter real CLAMP_HIGH = 0.4,
  parameter realtime CLOCK_TO_OUTPUT = 20.0
) (
  // two real inputs in volts, only VINP - VINN is converted
  input real VINP,
  input real VINN,
  input logic CLKP,
  output logic [3:0] D,
  output logic OTR
);
  timeunit 1ps;
  timeprecision 1fs;

  real held;
  bit sampled = 0;
  logic [4:0] decision = 'x;

  // {D, OTR} of one held value
  function automatic logic [4:0] convert(real vid);
    int code;
    if (vid >= CLAMP_HIGH)
      return {4'd15, 1'b1};
    if (vid <= CLAMP_LOW)
      return {4'd0, 1'b1};
    code = (vid >= THRESHOLD_1) + (vid >= THRESHOLD_2) + (vid >= THRESHOLD_3)
         + (vid >= THRESHOLD_4) + (vid >= THRESHOLD_5) + (vid >= THRESHOLD_6)
         + (vid >= THRESHOLD_7) + (vid >= THRESHOLD_8) + (vid >= THRESHOLD_9)
         + (vid >= THRESHOLD_10) + (vid >= THRESHOLD_11) + (vid >= THRESHOLD_12)
         + (vid >= THRESHOLD_13) + (vid >= THRESHOLD_14) + (vid >= THRESHOLD_15);
    return {code[3:0], 1'b0};
  endfunction

  // track and hold
  always @(posedge CLKP) begin
    held = VINP - VINN + OFFSET;
    sampled = 1;
  end

  // comparators, and the output flip-flops behind them
  always @(negedge CLKP) begin
    {D, OTR} <= #(CLOCK_TO_OUTPUT) decision;
    decision = sampled ? convert(held) : 'x;
  end
endmodule
