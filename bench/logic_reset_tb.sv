`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real PERIOD_NS = 200.0;
  localparam real SAMPLE_NS = 5.0;
  localparam int  SEED      = 20261;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'bx;
  logic       comparator_on = 1'b0;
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

  // COMPARATOR STAND-IN
  int seed = SEED;

  always @(posedge clk)
    if (comparator_on)
      cmp <= #2 $random(seed) & 1;

  // SAMPLING
  logic       sampling = 1'b0;
  logic [8:0] unknown_bits = '0;
  wire  [8:0] outputs = {code, done, sat};

  task automatic sample;
    if (sampling)
      for (int i = 0; i < 9; i++)
        if ($isunknown(outputs[i]))
          unknown_bits[i] = 1'b1;
  endtask

  always #(SAMPLE_NS) sample();

  always @(rst_n or clk) begin
    #1;
    sample();
  end

  // SEQUENCE
  initial begin
    int unknown_outputs;

    // first assertion, flops unknown
    #130;
    rst_n = 1'b0;
    #1;
    sampling = 1'b1;

    cmp = 1'b0;
    repeat (3) @(posedge clk);
    cmp = 1'b1;
    repeat (3) @(posedge clk);
    cmp = 1'bx;
    repeat (3) @(negedge clk);

    // release, then reset mid-search
    #37;
    comparator_on = 1'b1;
    rst_n = 1'b1;
    repeat (11) @(negedge clk);
    #61;
    comparator_on = 1'b0;
    rst_n = 1'b0;
    cmp = 1'bx;
    repeat (3) @(posedge clk);

    // release on a falling edge
    @(negedge clk);
    comparator_on = 1'b1;
    rst_n = 1'b1;
    repeat (40) @(negedge clk);

    // unknown cmp after done
    comparator_on = 1'b0;
    #5;
    cmp = 1'bx;
    repeat (10) @(negedge clk);

    // short pulse between edges
    #20;
    rst_n = 1'b0;
    #30;
    comparator_on = 1'b1;
    rst_n = 1'b1;
    repeat (40) @(negedge clk);
    #50;

    unknown_outputs = 0;
    for (int i = 0; i < 9; i++)
      unknown_outputs += unknown_bits[i];
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
