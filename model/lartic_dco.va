// Lartic DCO model
`include "constants.vams"
`include "disciplines.vams"

module lartic_dco(vreg, band, fine, fm, rst, m, mon, out, fb);
  input vreg, band, fine, fm, rst, m, mon;
  output out, fb;
  electrical vreg, band, fine, fm, rst, m, mon, out, fb;
  electrical ph;                                   // phase, cycles
  electrical run;                                  // phase since the divider's release, cycles

  // Band, fine and m arrive as volts, 1 V a code step; fm is fractional frequency, 1 V = 100 %
  // mon (a monitor counts out's edges) is a level 0..vhi; rst, the divider's reset, is
  // vhi in reset, 0 out of it, and vhi/2 from just before its release until it
  parameter real f00  = 7.0e9    from (0:inf);     // Hz: f at band 0, fine 0, vreg = vnom
  parameter real vnom = 0.56     from (0:inf);     // V: vreg at which f00 holds
  parameter real kv   = 1.75;                      // 1/V: fractional f per volt of vreg
  parameter real kv2  = 0.0;                       // 1/V^2: its curvature
  parameter real kb   = 0.0448   from [0:inf);     // 1/LSB: band bank, share of the fixed load
  parameter real kf   = 1.05e-3  from [0:inf);     // 1/unit: fine bank, share of the fixed load
  parameter real kbv  = 0.0;                       // 1/(LSB V): band share per volt of vreg
  parameter real kfv  = 0.0;                       // 1/(unit V): fine share per volt of vreg
  parameter real kbf  = 0.0;                       // 1/(LSB unit): fine share per band step
  parameter real vhi  = 0.7      from (0:inf);     // V: output high level
  parameter real w    = 0.05     from (0:1);       // edge sharpness, of sin near 0
  parameter real tres = 0.1e-12  from (0:inf);     // s: step past an edge
  parameter real trel = 3.5e-12  from [0:inf);     // s: the count starts this long before rst falls
  parameter real tpend = 0.1e-12 from (0:inf);     // s: the step while a release is pending
  parameter real krel = 1.0e11   from (0:inf);     // 1/s: rate at which reset clears the count
  parameter real tlog = 0.0      from [0:inf);     // s: fb's rise to the logic's input
  parameter real tband = 1.0e-12 from (0:inf);     // s: the step while band moves

  real dv, f, f0, p, h, t_out, r, a, u, mdiv, high, x, g, d, v, du, back, t_fb, vfb, t_band, t_rel;

  analog begin
    // Frequency: the ring's drive over its load
    dv = V(vreg) - vnom;
    f0 = f00 * (1.0 + kv * dv + kv2 * dv * dv);
    f  = f0 * (1.0 + V(fm)) / (1.0 + (kb + kbv * dv) * V(band) + (kf + kfv * dv) * V(fine)
             + kbf * V(band) * V(fine));

    // Phase, held unwrapped
    V(ph) <+ idt(f, 0.0);
    p = V(ph);

    // Output: a smooth square of the phase, rising at whole cycles
    V(out) <+ 0.5 * vhi * (1.0 + tanh(sin(`M_TWO_PI * p) / w));

    // Count from the divider's release: the phase since it, held at f trel in reset
    // a = p - V(run) is then the phase trel before rst fell, and the count starts at the
    // first whole cycle after it, as a flop clocked by out through a 1 ps bridge starts.
    // The divided phase u runs trel late (to first order in f), so that an edge counted
    // before rst fell still gives fb its own rise; the bench takes trel off fb's delay.
    r = V(rst) > 0.25 * vhi ? 1.0 : 0.0;
    V(run) <+ idt((1.0 - r) * f + r * krel * (f * trel - V(run)), 0.0);
    a = p - V(run);
    u = p - f * trel - floor(a) - 1.0;             // 0 trel after the first counted rising edge

    // Divide: ÷2 then ÷M, fb high for floor(M/2) of M periods of out/2
    // Out of reset with M in 6..12 only: fb rises at u = 0, 2M, 4M, ...
    mdiv = floor(V(m) + 0.5);
    high = 2.0 * floor(mdiv / 2.0);                // cycles of out with fb high
    t_fb = 1.0;
    vfb = 0.0;
    if (r < 0.5 && mdiv >= 6.0 && mdiv <= 12.0) begin
      x = u / (2.0 * mdiv);
      d = high / (2.0 * mdiv);
      g = cos(`M_TWO_PI * (x - 0.5 * d)) - cos(`M_PI * d);
      vfb = 0.5 * vhi * (1.0 + tanh(g / w));

      // Time fb's next edge, and its last rise's arrival at the logic
      v = u - 2.0 * mdiv * floor(u / (2.0 * mdiv));
      if (u < 0.0) begin
        du = -u;
        back = -1.0;
      end else if (v < high) begin
        du = high - v;
        back = v;
      end else begin
        du = 2.0 * mdiv - v;
        back = v;
      end
      t_fb = du / max(f, 1.0) + tres;
      if (back >= 0.0 && back / max(f, 1.0) < tlog)
        t_fb = min(t_fb, tlog - back / max(f, 1.0) + tres);
      else if ((u < 0.0 || v >= high) && 0.9 * t_fb > tlog && tlog > 0.0)
        t_fb = t_fb / 1.9;
    end
    V(fb) <+ vfb;

    // Land one step just past each edge a bridge reads
    // OpenVAF has no cross or timer, so the outputs stay functions of the phase. Bound
    // each step at the time to the next edge plus tres: a bridge then sees the edge within
    // tres. ngspice rejects a step whose bound at its end is under 0.9 of it, so a bound
    // must never fall short just past an edge: fb's rise is approached in halves when
    // its arrival at the logic, tlog later, needs a step too (d_cosim takes an input
    // edge at the end of the step that holds it). out is bounded only while mon is high.
    h = 2.0 * p - floor(2.0 * p);
    t_out = V(mon) > 0.5 * vhi ? (1.0 - h) / (2.0 * max(f, 1.0)) + tres : 1.0;

    // Resolve the release, announced by rst's middle level
    // A step across it would place the release anywhere in the step.
    t_rel = V(rst) > 0.25 * vhi && V(rst) < 0.75 * vhi ? tpend : 1.0;

    // Resolve band's ramps, where band lies between whole codes
    // A bridge's ramp ends on no time point: a long step across the end of a 32-LSB ramp
    // misplaced the phase by up to 0.13 cycles. A code's ramp moves f too little to matter.
    t_band = abs(V(band) - floor(V(band) + 0.5)) > 1.0e-6 ? tband : 1.0;
    $bound_step(min(min(t_out, t_fb), min(t_band, t_rel)));
  end
endmodule
