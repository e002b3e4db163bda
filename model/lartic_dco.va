// Lartic DCO model
`include "constants.vams"
`include "disciplines.vams"

module lartic_dco(vreg, band, fine, fm, out);
  input vreg, band, fine, fm;
  output out;
  electrical vreg, band, fine, fm, out;
  electrical ph;                                   // phase, cycles

  // Band and fine arrive as volts, 1 V a code step; fm is fractional frequency, 1 V = 100 %
  parameter real f00  = 7.0e9    from (0:inf);     // Hz: f at band 0, fine 0, vreg = vnom
  parameter real vnom = 0.56     from (0:inf);     // V: vreg at which f00 holds
  parameter real kv   = 1.75;                      // 1/V: fractional f per volt of vreg
  parameter real kv2  = 0.0;                       // 1/V^2: its curvature
  parameter real kb   = 0.0448   from [0:inf);     // 1/LSB: band bank, share of the fixed load
  parameter real kf   = 1.05e-3  from [0:inf);     // 1/unit: fine bank, share of the fixed load
  parameter real kbv  = 0.0;                       // 1/(LSB V): band share per volt of vreg
  parameter real kfv  = 0.0;                       // 1/(unit V): fine share per volt of vreg
  parameter real vhi  = 0.7      from (0:inf);     // V: output high level
  parameter real w    = 0.05     from (0:1);       // edge sharpness, of sin near 0
  parameter real tres = 0.1e-12  from (0:inf);     // s: step past an edge

  real dv, f, f0, p, h, t_edge;

  analog begin
    // Frequency: the ring's drive over its load
    dv = V(vreg) - vnom;
    f0 = f00 * (1.0 + kv * dv + kv2 * dv * dv);
    f  = f0 * (1.0 + V(fm)) / (1.0 + (kb + kbv * dv) * V(band) + (kf + kfv * dv) * V(fine));

    // Phase, held unwrapped
    V(ph) <+ idt(f, 0.0);
    p = V(ph);

    // Output: a smooth square of the phase, rising at whole cycles
    V(out) <+ 0.5 * vhi * (1.0 + tanh(sin(`M_TWO_PI * p) / w));

    // Land one step just past each half-cycle edge
    // OpenVAF has no cross or timer, so the output stays a function of the phase. Bound
    // each step at the time to the next edge plus tres: a bridge then sees the edge within
    // tres, and a half cycle takes one step. A bound of 0.9 of that time approached each
    // edge in shrinking steps instead (about 25 a half cycle), as ngspice rejects a step
    // whose bound at its end is under 0.9 of it and regrows by doubling.
    h = 2.0 * p - floor(2.0 * p);
    t_edge = (1.0 - h) / (2.0 * max(f, 1.0));
    $bound_step(t_edge + tres);
  end
endmodule
