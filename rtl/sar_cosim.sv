// Single-vector wrapper of sar_cal for ngspice d_cosim.

`timescale 1ns / 1ps

module sar_cosim (
  input  logic [2:0] in,   // {clk, rst_n, cmp}
  output logic [8:0] out   // {code[6:0], done, sat}
);

  sar_cal search (
    .clk   (in[2]),
    .rst_n (in[1]),
    .cmp   (in[0]),
    .code  (out[8:2]),
    .done  (out[1]),
    .sat   (out[0])
  );

endmodule
