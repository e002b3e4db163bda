// lartic_dco (behavioural): the Lartic ring DCO as its equation, for the loop model.
//
//   f(t)     = f0(vreg) * (1 + fm(t)) / (1 + kb*band + kf*fine)     [Hz]
//   f0(vreg) = f00 * (1 + kv*(vreg - vnom))                         [Hz]
//   phase(t) = integral from 0 to t of f dt                          [cycles]
//   out      = vhi/2 * (1 + tanh(sin(2*pi*phase) / w))               [V]
//
// The denominator is the ring's load: a fixed part (1) plus the band bank (kb a band
// LSB) plus the fine bank (kf a fine unit), each as a share of the fixed capacitance,
// so a unit's share of f falls as the code rises, as a switched-capacitor bank does.
// The supply term is the first-order sensitivity of the ring to its regulated supply.
//
// Ports (voltages to vss = ground):
//   vreg   regulated supply, V
//   band   band code as a voltage, 1 V = 1 LSB (0..63; a summed dac_bridge bus)
//   fine   fine code as a voltage, 1 V = 1 unit (0..128; the delta-sigma output, binary)
//   fm     fractional frequency deviation, 1 V = 100 % (phase-noise input; tie to
//          ground for none: the noise is white FM, Kundert's "phase noise" source of a
//          free-running oscillator, entering where it arises, at the ring's frequency)
//   out    square output, 0..vhi, rising where phase is an integer, falling at k + 1/2
//
// OpenVAF is continuous-time only (no cross, timer, transition, idtmod, absdelay): the
// output is a smooth function of the phase, and the time step is bounded near each
// edge so that a bridge crossing into XSPICE lands within tres of the true edge.
// The phase is held unwrapped as an idt state (a 1.2 us run at 6 GHz is 7200 cycles,
// far inside a double's resolution; trap integration of a piecewise constant f is exact).
//
// Parameters are per corner, passed as instance parameters. The defaults are the
// PLACEHOLDER figures of model/README.md (typical corner), until the transistor fit exists.
`include "constants.vams"
`include "disciplines.vams"

module lartic_dco(vreg, band, fine, fm, out);
  input vreg, band, fine, fm;
  output out;
  electrical vreg, band, fine, fm, out;
  electrical ph;                                   // phase, cycles (internal state)

  parameter real f00  = 7.0e9    from (0:inf);     // Hz: f at band 0, fine 0, vreg = vnom
  parameter real vnom = 0.56     from (0:inf);     // V: vreg at which f00 holds
  parameter real kv   = 1.75     from [0:inf);     // 1/V: fractional f per volt of vreg
  parameter real kb   = 0.0448   from [0:inf);     // 1/LSB: band bank, share of fixed C
  parameter real kf   = 1.05e-3  from [0:inf);     // 1/unit: fine bank, share of fixed C
  parameter real vhi  = 0.7      from (0:inf);     // V: output high level
  parameter real w    = 0.05     from (0:1);       // 1: edge sharpness (of sin, near 0)
  parameter real tres = 0.1e-12  from (0:inf);     // s: largest step across an edge

  real f, f0, p, h, t_edge;

  analog begin
    f0 = f00 * (1.0 + kv * (V(vreg) - vnom));
    f  = f0 * (1.0 + V(fm)) / (1.0 + kb * V(band) + kf * V(fine));
    V(ph) <+ idt(f, 0.0);                          // phase in cycles, 0 at t = 0
    p = V(ph);
    V(out) <+ 0.5 * vhi * (1.0 + tanh(sin(`M_TWO_PI * p) / w));

    // time to the next edge (phase a multiple of 1/2); each step covers at most 0.9 of
    // it, so steps shrink geometrically onto the edge and the step across it is <= tres
    h = 2.0 * p - floor(2.0 * p);
    t_edge = (1.0 - h) / (2.0 * max(f, 1.0));
    $bound_step(max(tres, 0.9 * t_edge));
  end
endmodule
