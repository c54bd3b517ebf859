// Self-checking testbench of the behavioural view

module errfreefold_tb;
  timeunit 1ps;
  timeprecision 1fs;

  // Set by tests/test_behav.py to build the nominal view wrongly on purpose, to show
  // that the checks catch it: moved_threshold, late_output (130 ps, past the capture
  // edge), swapped_inputs, inverted_clock or late_clock (three edges missed).
  parameter FAULT = "none";

  localparam realtime PERIOD = 250.0;
  localparam realtime OUTPUT_DELAY = 20.0;
  localparam real LSB = 0.05;
  localparam real COMMON_MODE = 2.0;
  localparam real OFFSET = 0.02;
  localparam int VIEWS = 3;
  localparam int REPORTED = 20;

  logic clock = 0;
  real vid = 0.025;
  wire real vinp = COMMON_MODE + vid / 2;
  wire real vinn = COMMON_MODE - vid / 2;
  wire [VIEWS-1:0][4:0] outputs;

  always #(PERIOD / 2) clock = ~clock;

  // nominal view and its faults
  logic clock_enable = 1;
  wire nominal_clock = FAULT == "inverted_clock" ? ~clock : clock & clock_enable;
  wire real nominal_vinp = FAULT == "swapped_inputs" ? vinn : vinp;
  wire real nominal_vinn = FAULT == "swapped_inputs" ? vinp : vinn;

  // The gate opens while the clock is low, so that it makes no edge of its own.
  initial if (FAULT == "late_clock") begin
    clock_enable = 0;
    #(3 * PERIOD + 60.0) clock_enable = 1;
  end

  if (FAULT == "moved_threshold") begin : nominal
    errfreefold #(.THRESHOLD_15(0.4)) view (
      .VINP(nominal_vinp), .VINN(nominal_vinn), .CLKP(nominal_clock),
      .D(outputs[0][4:1]), .OTR(outputs[0][0]));
  end else if (FAULT == "late_output") begin : nominal
    errfreefold #(.CLOCK_TO_OUTPUT(130.0)) view (
      .VINP(nominal_vinp), .VINN(nominal_vinn), .CLKP(nominal_clock),
      .D(outputs[0][4:1]), .OTR(outputs[0][0]));
  end else begin : nominal
    errfreefold view (
      .VINP(nominal_vinp), .VINN(nominal_vinn), .CLKP(nominal_clock),
      .D(outputs[0][4:1]), .OTR(outputs[0][0]));
  end

  // the +350 mV threshold at +400 mV
  errfreefold #(.THRESHOLD_15(0.4)) moved (
    .VINP(vinp), .VINN(vinn), .CLKP(clock), .D(outputs[1][4:1]), .OTR(outputs[1][0]));

  // +20 mV of offset
  errfreefold #(.OFFSET(OFFSET)) shifted (
    .VINP(vinp), .VINN(vinn), .CLKP(clock), .D(outputs[2][4:1]), .OTR(outputs[2][0]));

  // expected {D, OTR} of each view
  function automatic logic [4:0] expected(int view, real sample);
    real level = view == 2 ? sample + OFFSET : sample;
    int code = 8 + int'($floor(level / LSB));
    if (view == 1 && level >= 0.35 && level < 0.4)
      code = 14;
    code = code < 0 ? 0 : code > 15 ? 15 : code;
    return {code[3:0], level >= 0.4 || level <= -0.4};
  endfunction

  int edges = 0;
  int checked = 0;
  int mismatches = 0;
  int unknown = 0;
  real last_sample, sample_before;
  realtime last_fall = 0.0;
  realtime after_fall;
  logic [VIEWS-1:0][4:0] previous = 'x;

  task automatic miss(int view, string what);
    mismatches++;
    if (mismatches <= REPORTED)
      $display("mismatch at %0.1f ps, view %0d: %s", $realtime, view, what);
  endtask

  // capture at the rising edge, two samples late
  task automatic capture(int view);
    logic [4:0] want = expected(view, sample_before);
    logic [4:0] got = outputs[view];
    if (edges < 2) begin
      if (!$isunknown(got))
        miss(view, "output known before two samples were taken");
    end else begin
      checked++;
      if ($isunknown(got))
        unknown++;
      if (got !== want)
        miss(view, $sformatf("sample %0.4f V, expected D=%0d OTR=%0d, got D=%b OTR=%b",
                             sample_before, want[4:1], want[0], got[4:1], got[0]));
    end
  endtask

  always @(posedge clock) begin
    for (int view = 0; view < VIEWS; view++)
      capture(view);
    sample_before = last_sample;
    last_sample = vid;
    edges++;
  end

  // output changes only at the falling edge plus the output delay
  always @(negedge clock)
    last_fall = $realtime;

  always @(outputs) begin
    after_fall = $realtime - last_fall;
    for (int view = 0; view < VIEWS; view++)
      if (outputs[view] !== previous[view]
          && (after_fall < OUTPUT_DELAY - 0.001 || after_fall > OUTPUT_DELAY + 0.001))
        miss(view, $sformatf("output changed %0.3f ps after the falling edge", after_fall));
    previous = outputs;
  end

  task automatic ramp(real first, real last, int cycles);
    real step = (last - first) / (cycles * PERIOD);
    for (int i = 0; i < cycles * PERIOD; i++) begin
      vid = first + step * i;
      #1;
    end
  endtask

  task automatic hold(real level, int cycles);
    vid = level;
    #(cycles * PERIOD);
  endtask

  // The input changes half a ps after a rising edge, so that no change meets a
  // sampling edge and a view that samples late is caught.
  initial begin
    @(posedge clock);
    #0.5;

    // Slow ramp, 2.5 mV a conversion. It starts off the 2.5 mV grid, so every sample
    // stays at least 1.2 mV from a threshold or clamp level of any view and rounding
    // in VINP - VINN cannot flip a code.
    ramp(-0.4737, 0.4763, 380);

    // centre of every code, in an order that jumps
    for (int i = 0; i < 16; i++)
      hold(((7 * i) % 16 - 8) * LSB + LSB / 2, 2);

    // over-range steps
    hold(0.8, 2);
    hold(-0.8, 2);
    hold(0.025, 2);
    hold(0.8, 2);
    hold(-0.025, 2);
    hold(-0.8, 2);
    hold(0.425, 2);
    hold(-0.425, 2);
    hold(0.375, 2);
    hold(-0.375, 2);

    repeat (2) @(posedge clock);
    #1;
    if (mismatches == 0) begin
      $display("PASS %0d conversions checked", checked);
      $finish;
    end
    $display("FAIL %0d mismatches (%0d unknown) in %0d conversions checked",
             mismatches, unknown, checked);
    $fatal(1, "behavioural view failed");
  end
endmodule
