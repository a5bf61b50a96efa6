# d_cosim bit order of the logic wrapper

## What failed

The first co-simulation of sar_logic ran without an error but its outputs never left 0. The wrapper had been written with clk on `in[0]` and cmp on `in[2]`, while the d_cosim instance listed its nodes as `[d_clk d_rst_n d_cmp]`.

## Cause

d_cosim maps the first node of each list to the most significant bit of the Verilog vector. The logic therefore saw the constant cmp level as its clock and never started a search.

## Fix

The wrapper now takes `in = {clk, rst_n, cmp}` and drives `out = {code[6:0], done, sat}`, and both node lists in spice/sar_logic.spice are written most significant bit first:

| Vector | Bits, most significant first |
|---|---|
| in[2:0] | clk, rst_n, cmp |
| out[8:0] | code[6] to code[0], done, sat |

The smoke deck bench/cosim_check.sp now ends at code 44 with done high for C0 of 4.15 pF at typical, which is the code the Icarus bench expects.
