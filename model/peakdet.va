// Peak detector as a fast rectifier onto the hold capacitor, with its bleed.

`include "disciplines.vams"

module peakdet(in, ref, det);
  inout in, ref, det;
  electrical in, ref, det;

  parameter real slope = 1.0;                       // det over the input's peak
  parameter real offset = 0.0;                      // V at det, input at ref
  parameter real hold = 5e-12 from (0:inf);         // F
  parameter real bleed = 400e3 from (0:inf);        // ohm, to ref
  parameter real attack = 10e-3 from (0:inf);       // S, the charging path
  parameter real knee = 0.2e-3 from (0:inf);        // V, rounding of the rectifier

  real target, excess, charge;

  analog begin
    // CHARGING
    // The block bench's slope and offset already hold the real detector's
    // droop, so the charging path is made fast enough to add almost none.
    target = offset + slope * V(in, ref);
    excess = (target - V(det, ref)) / knee;
    if (excess > 40.0)
      charge = attack * knee * excess;
    else
      charge = attack * knee * ln(1.0 + exp(excess));
    I(ref, det) <+ charge;

    // HOLD AND BLEED
    I(det, ref) <+ V(det, ref) / bleed + ddt(hold * V(det, ref));
  end
endmodule
