// Successive-approximation search for the C0 cancellation array code.

module sar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,  // 1 when the array is too large
  output logic [6:0] code,
  output logic       done,
  output logic       sat
);

  localparam logic [1:0] SETTLE_LAST = 2'd2;

  logic [1:0] reset_sync;
  logic       running;
  logic       busy;
  logic       zero_check;
  logic [6:0] trial;        // one-hot bit under test
  logic [1:0] settle_count;
  logic [6:0] decided;

  // RESET RELEASE
  // Assertion is asynchronous. Release passes through two falling-edge flops
  // to keep a release near an edge from splitting the state.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign running = reset_sync[1];

  // DECISION
  assign decided = cmp ? (code & ~trial) : code;

  // SEARCH
  // Each trial code is held for three clocks. The comparator decides on the
  // rising edge 2.5 clocks after the change and is sampled half a clock later.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code         <= '0;
      trial        <= '0;
      settle_count <= '0;
      busy         <= 1'b0;
      zero_check   <= 1'b0;
      done         <= 1'b0;
      sat          <= 1'b0;
    end else if (running) begin
      if (!busy && !done) begin
        code         <= 7'b1000000;
        trial        <= 7'b1000000;
        settle_count <= '0;
        busy         <= 1'b1;
      end else if (busy) begin
        if (settle_count != SETTLE_LAST) begin
          settle_count <= settle_count + 2'd1;
        end else begin
          settle_count <= '0;

          if (zero_check) begin
            // Code 0 is never a trial code and gets one comparison of its own.
            sat        <= cmp;
            zero_check <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b1;
          end else if (trial[0]) begin
            code <= decided;
            if (decided == 7'd0) begin
              zero_check <= 1'b1;
            end else begin
              // A kept LSB at 127 means the array is still too small.
              sat  <= (decided == 7'd127);
              busy <= 1'b0;
              done <= 1'b1;
            end
          end else begin
            code  <= decided | (trial >> 1);
            trial <= trial >> 1;
          end
        end
      end
    end
  end

endmodule
