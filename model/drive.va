// Drive amplifier as its gain and one pole, from the sine's source to its output.

`include "disciplines.vams"
`include "constants.vams"

module drive(in, ref, out, sink);
  inout in, ref, out, sink;
  electrical in, ref, out, sink;
  electrical lagging;

  parameter real gain = 1.0;                  // signed, V/V
  parameter real pole = 30e6 from (0:inf);    // Hz
  parameter real gin = 0.0;                   // S, returned to sink from the input
  parameter real gout = 0.0;                  // S, returned to sink from the output

  analog begin
    // RETURNED CURRENT
    // The divider and the feedback return their current to sink (vcm), apart
    // from ref, because the block bench's gain already holds vcm's ripple.
    I(in, sink) <+ gin * V(in, ref) + gout * V(lagging);

    // GAIN AND POLE
    I(lagging) <+ V(lagging) - gain * V(in, ref);
    I(lagging) <+ ddt(V(lagging)) / (`M_TWO_PI * pole);
    V(out) <+ V(ref) + V(lagging);
  end
endmodule
