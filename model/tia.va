// Shunt-feedback TIA as Rf parallel Cf around a one-pole op-amp, with its input capacitance.

`include "disciplines.vams"
`include "constants.vams"

module tia(in, out, ref);
  inout in, out, ref;
  electrical in, out, ref;
  electrical amplified;

  parameter real rf = 18e3 from (0:inf);
  parameter real cf = 1.1e-12 from [0:inf);
  parameter real gain = 150 from (1:inf);     // open loop at DC
  parameter real pole = 3e6 from (0:inf);     // Hz, open loop
  parameter real cin = 0.0 from [0:inf);      // F, op-amp input and wiring to ground

  analog begin
    // FEEDBACK AND INPUT
    I(in, out) <+ V(in, out) / rf + ddt(cf * V(in, out));
    I(in) <+ ddt(cin * V(in));

    // OP-AMP
    // ref is only sensed, as at the op-amp's input; the output returns to ground.
    I(amplified) <+ V(amplified) + gain * V(in, ref);
    I(amplified) <+ ddt(V(amplified)) / (`M_TWO_PI * pole);
    V(out) <+ V(ref) + V(amplified);
  end
endmodule
