// Cancellation array as its fixed part and code times one unit, the other units on vcm.

`include "disciplines.vams"

module array(drive, rest, top);
  inout drive, rest, top;
  electrical drive, rest, top;

  parameter real fixed = 2.4e-12 from [0:inf);
  parameter real unit = 35e-15 from [0:inf);
  parameter integer code = 0 from [0:127];
  parameter real conductance = 0.0;           // S, in phase at the code, either sign

  analog begin
    I(drive, top) <+ ddt((fixed + code * unit) * V(drive, top)) + conductance * V(drive, top);
    I(rest, top) <+ ddt((127 - code) * unit * V(rest, top));
  end
endmodule
