`timescale 1ns / 1ps

module logic_tb;

  // CLOCK AND LIMITS
  localparam real PERIOD_NS    = 200.0;  // comparator clock, 5 MHz
  localparam int  CLOCK_LIMIT  = 32;
  localparam int  HOLD_CLOCKS  = 8;
  localparam real SETTLE_NS    = 2.0 * PERIOD_NS;
  localparam real CMP_DELAY_NS = 2.0;
  localparam int  LISTED       = 20;

  // CIRCUIT
  localparam real GAIN        = 1.08;   // drv_n over drv, 27/25
  localparam real MOTIONAL_FF = 11.3;   // motional branch at 5 MHz
  localparam real OMEGA       = 2.0 * 3.14159265358979 * 5.0e6;
  localparam real DRIVE_V     = 0.5;
  localparam real ZT_OHM      = 13.0e3;
  localparam real VCM         = 0.9;
  localparam real VREF        = 0.9;

  // SWEEP
  localparam real C0_FIRST_FF = 1900.37;  // fraction keeps C0 off every threshold
  localparam real C0_LAST_FF  = 8700.0;
  localparam real C0_STEP_FF  = 7.0;
  localparam real OFFSET_FF   = 45.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic [6:0] code;
  logic       done;
  logic       sat;

  sar_cal dut (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .code  (code),
    .done  (done),
    .sat   (sat)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // CASE UNDER TEST
  string corner_name;
  real   fixed_ff;
  real   unit_ff;
  real   c0_ff;
  real   offset_ff;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= LISTED)
      $display("FAIL %s C0 %0.2f fF offset %0.0f fF: %s", corner_name, c0_ff, offset_ff, message);
  endtask

  function automatic real array_ff(input int value);
    return fixed_ff + value * unit_ff;
  endfunction

  // COMPARATOR MODEL
  // At the rising clk edge drv rises through zero, so the net current into
  // the TIA input is (C0 + Cm - G Carray) w V. The TIA inverts it.
  real last_code_change = 0.0;

  always @(code) last_code_change = $realtime;

  always @(posedge clk) begin : comparator
    real    current_a;
    real    tia_v;
    real    offset_v;
    logic   decision;

    if ($isunknown(code)) begin
      decision = 1'bx;
    end else begin
      current_a = (c0_ff + MOTIONAL_FF - GAIN * array_ff(code)) * 1.0e-15 * OMEGA * DRIVE_V;
      tia_v     = VCM - ZT_OHM * current_a;
      offset_v  = ZT_OHM * offset_ff * 1.0e-15 * OMEGA * DRIVE_V;
      decision  = (tia_v > VREF + offset_v);

      // The TIA is not settled within two clocks of a code step. The model
      // answers wrongly there to catch a decision taken too early.
      if ($realtime - last_code_change < SETTLE_NS)
        decision = ~decision;
    end

    cmp <= #(CMP_DELAY_NS) decision;
  end

  // EXPECTED RESULT
  function automatic int expected_code(input real seen_ff);
    int best = 0;
    for (int k = 0; k < 128; k++)
      if (GAIN * array_ff(k) <= seen_ff)
        best = k;
    return best;
  endfunction

  function automatic logic expected_sat(input real seen_ff);
    return (seen_ff < GAIN * array_ff(0)) || (seen_ff >= GAIN * array_ff(127));
  endfunction

  // MONITORS
  logic searching = 1'b0;
  logic holding = 1'b0;
  logic first_step = 1'b0;
  real  last_fall = 0.0;
  int   unknown_seen;
  int   early_change_seen;
  int   hold_change_seen;
  int   first_code_seen;
  real  done_rise = 0.0;

  always @(negedge clk) last_fall = $realtime;

  always @(posedge done) done_rise = $realtime;

  always @(posedge clk or negedge clk) begin
    #1;
    if ((searching || holding) && $isunknown({code, done, sat}))
      unknown_seen++;
  end

  always @(code or done or sat) begin
    if (searching && rst_n && $realtime != last_fall)
      early_change_seen++;
    if (holding && rst_n)
      hold_change_seen++;
    if (first_step && rst_n && code !== 7'b0) begin
      first_step = 1'b0;
      first_code_seen = code;
    end
  end

  // ONE CALIBRATION
  task automatic calibrate(input real c0, input real offset, input int phase);
    real release_time;
    int  expected;
    logic expected_flag;

    c0_ff = c0;
    offset_ff = offset;
    expected = expected_code(c0 + MOTIONAL_FF + offset);
    expected_flag = expected_sat(c0 + MOTIONAL_FF + offset);

    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(PERIOD_NS / 4.0);
    if ({code, done, sat} !== 9'b0)
      fail($sformatf("outputs %b during reset", {code, done, sat}));

    // release at a different phase of clk each time
    @(posedge clk);
    #(3.0 + (phase % 8) * PERIOD_NS / 8.0);
    unknown_seen = 0;
    early_change_seen = 0;
    hold_change_seen = 0;
    first_code_seen = -1;
    first_step = 1'b1;
    searching = 1'b1;
    rst_n = 1'b1;
    release_time = $realtime;

    while (done !== 1'b1 && $realtime - release_time < CLOCK_LIMIT * PERIOD_NS) begin
      @(negedge clk);
      #1;
    end
    searching = 1'b0;

    if (done !== 1'b1 || done_rise - release_time > CLOCK_LIMIT * PERIOD_NS) begin
      fail($sformatf("no done within %0d clocks", CLOCK_LIMIT));
    end else begin
      holding = 1'b1;
      repeat (HOLD_CLOCKS) @(posedge clk);
      #1;
      holding = 1'b0;
    end

    if (first_code_seen != 64)
      fail($sformatf("first trial code %0d, not 64", first_code_seen));
    if (code !== expected[6:0])
      fail($sformatf("code %0d, expected %0d", code, expected));
    if (sat !== expected_flag)
      fail($sformatf("sat %b, expected %b", sat, expected_flag));
    if (early_change_seen != 0)
      fail("output changed away from a falling clk edge");
    if (hold_change_seen != 0)
      fail("output changed after done");
    if (unknown_seen != 0)
      fail($sformatf("unknown output at %0d samples", unknown_seen));
  endtask

  // SWEEPS
  task automatic sweep(input string name, input real fixed, input real unit, input real offset);
    int steps;
    corner_name = name;
    fixed_ff = fixed;
    unit_ff = unit;
    steps = $rtoi((C0_LAST_FF - C0_FIRST_FF) / C0_STEP_FF);

    for (int i = 0; i <= steps; i++)
      calibrate(C0_FIRST_FF + i * C0_STEP_FF, offset, i);

    for (int i = steps; i >= 0; i--)
      calibrate(C0_FIRST_FF + i * C0_STEP_FF, offset, i + 3);
  endtask

  initial begin
    sweep("typical", 2400.0, 35.0, 0.0);
    sweep("cap_low", 2120.0, 29.75, 0.0);
    sweep("cap_high", 2690.0, 40.8, 0.0);
    sweep("typical", 2400.0, 35.0, OFFSET_FF);
    sweep("typical", 2400.0, 35.0, -OFFSET_FF);

    if (failures > LISTED)
      $display("%0d more failures not listed", failures - LISTED);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
