// Drive amplifier as its gain and one pole, from the sine's source to its output.

`include "disciplines.vams"
`include "constants.vams"

module drive(in, ref, out);
  inout in, ref, out;
  electrical in, ref, out;
  electrical lagging;

  parameter real gain = 1.0;                  // signed, V/V
  parameter real pole = 30e6 from (0:inf);    // Hz

  analog begin
    I(lagging) <+ V(lagging) - gain * V(in, ref);
    I(lagging) <+ ddt(V(lagging)) / (`M_TWO_PI * pole);
    V(out) <+ V(ref) + V(lagging);
  end
endmodule
