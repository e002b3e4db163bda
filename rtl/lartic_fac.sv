// lartic_fac: the frequency acquisition controller of the Lartic PLL, from the detector
// and the divider alone (architecture, Logic; after the gear-shifting acquisition
// controller of Mahmoud, "Digital Phase Locked Loops for Radio Frequency Synthesis",
// section 3.3.1.4).
//
// Cycle-slip detector: a 2-bit Gray count of fb rising edges, sampled on ref's falling
// edge (in lock fb rises near ref's rising edge, so the sample sits half a ref period
// from any fb edge). Two fb edges between samples: fb fast (slip, code up); none: fb slow
// (slip, code down). A slip is the phase error passing +-half a reference period, which
// the bang-bang detector alone cannot see.
//
// Gears: acquisition -> settle -> tracking, each down-shift once the settle test has
// passed and then at the next sign change of e. Settle test (Mahmoud, eq. 3.69, 3.70, as
// the architecture states it): over a 32-cycle window of the integrator, the range
// [min, max] of the first 8 samples and that of the last 8 samples overlap. The window
// restarts at every gear change. Acquisition starts with a phase pull-in (Kp x4, then
// x2, integrator held, one level off at each sign change). Up-shifts act at once:
// tracking -> slew after 16 equal signs (Ki x32, Kp x4 in lartic_lf, lock kept), but not
// within 32 cycles of entering tracking; slew -> tracking at a sign change once I's drift
// over one limit-cycle period is small, I restarting from the limit cycle's centre; a
// loss of lock (from lartic_lockdet) or the reset sequence -> acquisition.
//
// Clock domains: fb_i is asynchronous (divider output); every other port is ref domain.
`timescale 1ps/1ps
module lartic_fac #(
  parameter int unsigned WIN      = 32, // settle-test window, ref cycles
  parameter int unsigned EDGE     = 8,  // samples at each end of the window
  parameter int unsigned SLEW_RUN = 16, // equal signs in tracking before the slew gear
  parameter int unsigned SLEW_HOLD = 32, // cycles after entering tracking with no slew gear
  parameter int unsigned SLEW_DRIFT = 64, // slew exit: I drift over one limit cycle, LSB
  parameter int unsigned BLANK    = 4,  // cycles after the divider reset with no slip test
  parameter bit          AVG_LOAD = 1'b1, // down-shift loads I with the window's mean
  parameter int unsigned PULL     = 2     // phase pull-in levels (acquisition Kp x 2^PULL)
) (
  input  logic        clk_i,      // ref: the 250 MHz reference
  input  logic        rst_ni,     // ref: reset, released synchronously to clk_i
  input  logic        start_i,    // ref: reset sequence running (dividers held)
  input  logic        e_i,        // ref: early through the loop's one flop
  input  logic        fb_i,       // async: divider output (feedback clock)
  input  logic [16:0] integ_i,    // ref: loop-filter integrator, 7.10
  input  logic        loss_i,     // ref: loss of lock this cycle (lartic_lockdet)
  output logic [1:0]  gear_o,     // ref: 0 acquisition, 1 settle, 2 tracking, 3 slew
  output logic        slip_o,     // ref: one-cycle pulse, a cycle slip seen
  output logic        slip_up_o,  // ref: with slip_o: 1 = fb fast (code must rise)
  output logic        pass_o,     // ref: one-cycle pulse, the settle test passed
  output logic [6:0]  run_o,      // ref: length of the present run of equal signs (sat.)
  output logic [1:0]  pull_o,     // ref: phase pull-in level: Kp x 2^pull, integrator held
  output logic        set_o,      // ref: one-cycle pulse with a down-shift: load I
  output logic [16:0] set_val_o   // ref: with set_o: the value I restarts from
);
  typedef enum logic [1:0] {
    GearAcq  = 2'd0,
    GearSet  = 2'd1,
    GearTrk  = 2'd2,
    GearSlew = 2'd3
  } gear_e;

  // ---------------------------------------------------------------- slip detector --
  // fb domain: 2-bit Gray counter of fb rising edges. Its reset is asynchronous (fb is
  // stopped then), and only differences of its value are used.
  logic [1:0] fbg_q;
  always_ff @(posedge fb_i or negedge rst_ni) begin
    if (!rst_ni) fbg_q <= 2'b00;
    else         fbg_q <= {fbg_q[0], ~fbg_q[1]};   // Gray sequence 00 01 11 10
  end

  // Crossing fb -> ref: Gray code (one bit moves an edge, so a sample is the old or the
  // new count, never a mix), two flops on ref's falling edge (metastability), taken half
  // a reference period from fb's rising edge in lock.
  logic [1:0] fbs1_q, fbs2_q;
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fbs1_q <= 2'b00;
      fbs2_q <= 2'b00;
    end else begin
      fbs1_q <= fbg_q;
      fbs2_q <= fbs1_q;
    end
  end

  // ref domain: binary count, edges since the last rising edge of ref (mod 4).
  function automatic logic [1:0] gray2bin(input logic [1:0] g);
    return {g[1], g[1] ^ g[0]};
  endfunction

  logic [1:0] cnt_q, cnt_now, dcnt;
  logic [2:0] blank_q, blank_d;
  logic       slip_q, slip_d, slip_up_q, slip_up_d;
  always_comb begin
    cnt_now   = gray2bin(fbs2_q);
    dcnt      = cnt_now - cnt_q;
    blank_d   = start_i ? 3'(BLANK) : ((blank_q != 3'd0) ? blank_q - 3'd1 : 3'd0);
    slip_d    = (blank_q == 3'd0) && !start_i && (dcnt == 2'd0 || dcnt == 2'd2);
    slip_up_d = (dcnt == 2'd2);
  end

  // ------------------------------------------------------------- runs of equal e --
  logic e_last_q, chg;
  logic [6:0] run_q, run_d;
  always_comb begin
    chg   = (e_i != e_last_q);
    run_d = chg ? 7'd1 : ((run_q == 7'd127) ? run_q : run_q + 7'd1);
    if (start_i) run_d = 7'd0;
  end

  // ------------------------------------------------------------------ settle test --
  logic [4:0]  win_q, win_d;
  logic [16:0] minb_q, maxb_q, mine_q, maxe_q;
  logic [16:0] minb_d, maxb_d, mine_d, maxe_d;
  logic        pass_d, pass_q;
  gear_e       gear_q, gear_d;
  logic        pend_q, pend_d;   // settle test passed: down-shift at the next sign change
  logic [5:0]  hold_q, hold_d;   // cycles left with no re-entry into the slew gear
  logic [21:0] sum_q, sum_d;     // sum of I over the present window (32 x 17 bits)
  logic [16:0] avg_q, avg_d;     // mean of I over the last whole window
  logic        set_d;
  logic [16:0] set_val;
  logic [16:0] i1_q, i1_d, i2_q, i2_d;  // I at the last and the one-before-last sign change
  logic [1:0]  nchg_q, nchg_d;          // sign changes in the slew gear, saturating at 2
  logic [1:0]  pull_q, pull_d;          // phase pull-in level, counts down on sign changes
  logic [17:0] mid;
  logic [16:0] drift;

  always_comb begin
    minb_d = minb_q; maxb_d = maxb_q; mine_d = mine_q; maxe_d = maxe_q;
    if (win_q == 5'd0) begin
      minb_d = integ_i; maxb_d = integ_i;
    end else if (win_q < 5'(EDGE)) begin
      if (integ_i < minb_q) minb_d = integ_i;
      if (integ_i > maxb_q) maxb_d = integ_i;
    end
    if (win_q == 5'(WIN - EDGE)) begin
      mine_d = integ_i; maxe_d = integ_i;
    end else if (win_q > 5'(WIN - EDGE)) begin
      if (integ_i < mine_q) mine_d = integ_i;
      if (integ_i > maxe_q) maxe_d = integ_i;
    end
    // At the window's last sample: do the two ranges overlap?
    pass_d = (win_q == 5'(WIN - 1)) && (maxb_d >= mine_d) && (maxe_d >= minb_d);
    win_d  = win_q + 5'd1;                       // wraps 31 -> 0: windows follow on

    // Mean of I over the window (WIN = 32: a shift), latched at its last sample.
    sum_d = ((win_q == 5'd0) ? 22'd0 : sum_q) + 22'(integ_i);
    avg_d = (win_q == 5'(WIN - 1)) ? sum_d[21:5] : avg_q;

    // Slew exit test, at a sign change in the slew gear: I at the last two sign changes
    // are the extremes of the slew gear's limit cycle. Their mean is its centre; the
    // drift of I over one whole limit-cycle period (now against two sign changes ago)
    // is the frequency ramp still to follow. The gear leaves only when that drift is
    // within SLEW_DRIFT (tracking's Ki can follow it) and starts tracking from the centre.
    mid  = 18'(integ_i) + 18'(i1_q);
    drift = (integ_i > i2_q) ? integ_i - i2_q : i2_q - integ_i;

    // Gear: up-shifts at once, down-shifts on a sign change after a passed test.
    gear_d  = gear_q;
    set_d   = 1'b0;
    set_val = avg_q;
    pend_d  = pend_q | (pass_d && (gear_q == GearAcq || gear_q == GearSet));
    unique case (gear_q)
      GearAcq:  if (pend_q && chg) gear_d = GearSet;
      GearSet:  if (pend_q && chg) gear_d = GearTrk;
      GearTrk:  if (run_d >= 7'(SLEW_RUN) && hold_q == 6'd0) gear_d = GearSlew;
      default:  if (chg && nchg_q == 2'd2 && drift <= 17'(SLEW_DRIFT)) gear_d = GearTrk;
    endcase
    // A down-shift (acquisition -> settle -> tracking) starts the next gear from the
    // passed window's mean of I, not from the limit cycle's extreme at the sign change
    // (Mahmoud, section 3.3.1.4: the average of the filter output goes to the DCO); the
    // slew gear's exit starts tracking from the centre of its limit cycle.
    if (gear_q == GearSlew && gear_d == GearTrk) begin
      set_d   = 1'b1;
      set_val = 17'(mid >> 1);
    end else if (gear_d != gear_q && (gear_q == GearAcq || gear_q == GearSet)) begin
      set_d   = AVG_LOAD;
    end
    // Hysteresis: no slew gear for SLEW_HOLD cycles after tracking is entered (from
    // settle or from slew), so neither a down-shift nor the slew gear's own exit can
    // re-enter it.
    hold_d = (gear_d == GearTrk && gear_q != GearTrk) ? 6'(SLEW_HOLD)
           : ((hold_q != 6'd0) ? hold_q - 6'd1 : 6'd0);
    // I at the last two sign changes, and the sign changes seen in the slew gear.
    i1_d   = chg ? integ_i : i1_q;
    i2_d   = chg ? i1_q : i2_q;
    nchg_d = (gear_q != GearSlew) ? 2'd0 : ((chg && nchg_q != 2'd2) ? nchg_q + 2'd1 : nchg_q);
    if (loss_i && gear_q != GearAcq) begin
      gear_d = GearAcq;
      set_d  = 1'b0;
    end
    if (start_i) begin
      gear_d = GearAcq;
      set_d  = 1'b0;
      hold_d = 6'd0;
    end

    // Phase pull-in (acquisition): the divider restarts at an arbitrary phase, up to half
    // a reference period (2 ns) from ref. With the integrator running, pulling that in
    // winds I up by Ki per cycle and the loop overshoots in frequency (and the settle
    // test can pass mid-transient). So the acquisition gear starts proportional only,
    // with Kp x 2^PULL, and halves Kp at each sign change of e (the phase crossed zero)
    // down to its own Kp; only then does the integrator run and the settle window start.
    pull_d = pull_q;
    if (gear_q == GearAcq && chg && blank_q == 3'd0 && pull_q != 2'd0) pull_d = pull_q - 2'd1;
    if (gear_q == GearAcq && pull_q != 2'd0) begin
      win_d  = 5'd0;
      pend_d = 1'b0;
      pass_d = 1'b0;
    end
    if (start_i || (loss_i && gear_q != GearAcq)) pull_d = 2'(PULL);

    // Window and pending test restart at every gear change. Slew <-> tracking keeps
    // the window (the slew gear is a part of tracking and keeps lock).
    if (gear_d != gear_q) begin
      pend_d = 1'b0;
      if (!((gear_q == GearTrk && gear_d == GearSlew) || (gear_q == GearSlew && gear_d == GearTrk)))
        win_d = 5'd0;
    end
    if (start_i) begin
      win_d  = 5'd0;
      pend_d = 1'b0;
      pass_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_q     <= 2'd0;
      blank_q   <= 3'(BLANK);
      slip_q    <= 1'b0;
      slip_up_q <= 1'b0;
      e_last_q  <= 1'b0;
      run_q     <= 7'd0;
      win_q     <= 5'd0;
      minb_q    <= '0; maxb_q <= '0; mine_q <= '0; maxe_q <= '0;
      pass_q    <= 1'b0;
      gear_q    <= GearAcq;
      pend_q    <= 1'b0;
      hold_q    <= 6'd0;
      i1_q      <= '0;
      i2_q      <= '0;
      nchg_q    <= 2'd0;
      pull_q    <= 2'(PULL);
      sum_q     <= '0;
      avg_q     <= '0;
    end else begin
      cnt_q     <= cnt_now;
      blank_q   <= blank_d;
      slip_q    <= slip_d;
      slip_up_q <= slip_up_d;
      e_last_q  <= e_i;
      run_q     <= run_d;
      win_q     <= win_d;
      minb_q    <= minb_d; maxb_q <= maxb_d; mine_q <= mine_d; maxe_q <= maxe_d;
      pass_q    <= pass_d;
      gear_q    <= gear_d;
      pend_q    <= pend_d;
      hold_q    <= hold_d;
      i1_q      <= i1_d;
      i2_q      <= i2_d;
      nchg_q    <= nchg_d;
      pull_q    <= pull_d;
      sum_q     <= sum_d;
      avg_q     <= avg_d;
    end
  end

  assign gear_o    = gear_q;
  assign slip_o    = slip_q;
  assign slip_up_o = slip_up_q;
  assign pass_o    = pass_q;
  assign run_o     = run_q;
  assign pull_o    = pull_q;
  assign set_o     = set_d;      // combinational: lartic_lf takes it in the same cycle
  assign set_val_o = set_val;
endmodule
