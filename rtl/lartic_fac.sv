// Lartic frequency acquisition controller
`timescale 1ps/1ps
module lartic_fac #(
  parameter int unsigned WIN        = 32,   // settle-test window, ref cycles
  parameter int unsigned EDGE       = 8,    // samples at each end of the window
  parameter int unsigned SLEW_RUN   = 16,   // equal signs in tracking before the slew gear
  parameter int unsigned SLEW_HOLD  = 16,   // cycles after entering tracking with no slew gear
  parameter int unsigned SLEW_DRIFT = 128,  // slew exit: I drift over one limit cycle, LSB
  parameter int unsigned SLEW_SPAN  = 4,    // slew exit: cycles that limit cycle spans at least
  parameter int unsigned BLANK      = 4,    // cycles after the divider reset with no slip test
  parameter bit          AVG_LOAD   = 1'b1, // down-shift loads I with the window's mean
  parameter int unsigned PULL       = 2     // phase pull-in levels, acquisition Kp x 2^PULL
) (
  input  logic        clk_i,        // ref: the 250 MHz reference
  input  logic        rst_ni,       // ref: reset, released synchronously to clk_i
  input  logic        start_i,      // ref: reset sequence running, dividers held
  input  logic        e_i,          // ref: early through the loop's one flop
  input  logic        fb_i,         // async: divider output, the feedback clock
  input  logic [16:0] integ_i,      // ref: loop-filter integrator, 7.10
  input  logic        loss_i,       // ref: loss of lock this cycle, from lartic_lockdet
  input  logic        force_i,      // static: hold the gear at force_gear_i
  input  logic [1:0]  force_gear_i, // static: 0 acquisition, 1 settle, 2 tracking
  output logic [1:0]  gear_o,       // ref: 0 acquisition, 1 settle, 2 tracking, 3 slew
  output logic        slip_o,       // ref: one-cycle pulse, a cycle slip seen
  output logic        slip_up_o,    // ref: with slip_o, 1 = fb fast, the code must rise
  output logic [6:0]  run_o,        // ref: present run of equal signs, saturating
  output logic [1:0]  pull_o,       // ref: phase pull-in level, Kp x 2^pull, I held
  output logic        set_o,        // ref: one-cycle pulse with a down-shift: load I
  output logic [16:0] set_val_o     // ref: with set_o, the value I restarts from
);
  typedef enum logic [1:0] {
    GearAcq  = 2'd0,
    GearSet  = 2'd1,
    GearTrk  = 2'd2,
    GearSlew = 2'd3
  } gear_e;

  // Count fb edges
  // Gray code, so a sample taken as it moves reads the old or the new count, never a mix
  logic [1:0] fb_gray_q;
  always_ff @(posedge fb_i or negedge rst_ni) begin
    if (!rst_ni) fb_gray_q <= 2'b00;
    else         fb_gray_q <= {fb_gray_q[0], ~fb_gray_q[1]};   // 00 01 11 10
  end

  // Cross fb -> ref
  // Two flops on ref's falling edge: in lock fb rises near ref's rising edge, half a
  // reference period away.
  logic [1:0] fb_sync1_q, fb_sync2_q;
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fb_sync1_q <= 2'b00;
      fb_sync2_q <= 2'b00;
    end else begin
      fb_sync1_q <= fb_gray_q;
      fb_sync2_q <= fb_sync1_q;
    end
  end

  function automatic logic [1:0] gray_to_binary(input logic [1:0] g);
    return {g[1], g[1] ^ g[0]};
  endfunction

  // Detect cycle slips
  // Two fb edges in a reference cycle: fb fast; none: fb slow
  logic [1:0] count_q, count_now, count_step;
  logic [2:0] blank_q, blank_d;
  logic       slip_q, slip_d, slip_up_q, slip_up_d;
  always_comb begin
    count_now  = gray_to_binary(fb_sync2_q);
    count_step = count_now - count_q;
    blank_d    = start_i ? 3'(BLANK) : ((blank_q != 3'd0) ? blank_q - 3'd1 : 3'd0);
    slip_d     = (blank_q == 3'd0) && !start_i && (count_step == 2'd0 || count_step == 2'd2);
    slip_up_d  = (count_step == 2'd2);
  end

  // Count runs of equal signs
  logic       e_last_q, sign_change;
  logic [6:0] run_q, run_d;
  always_comb begin
    sign_change = (e_i != e_last_q);
    run_d = sign_change ? 7'd1 : ((run_q == 7'd127) ? run_q : run_q + 7'd1);
    if (start_i) run_d = 7'd0;
  end

  logic [4:0]  window_q, window_d;       // position in the settle window
  logic [16:0] first_min_q, first_max_q, last_min_q, last_max_q;
  logic [16:0] first_min_d, first_max_d, last_min_d, last_max_d;
  logic        pass;                     // settle test passed this cycle
  gear_e       gear_q, gear_d;
  logic        pending_q, pending_d;     // test passed: down-shift at the next sign change
  logic [5:0]  hold_q, hold_d;           // cycles left with no slew gear
  logic [21:0] sum_q, sum_d;             // sum of I over the present window
  logic [16:0] mean_q, mean_d;           // mean of I over the last whole window
  logic        set_d;
  logic [16:0] set_value;
  logic [16:0] integ_last_q, integ_last_d;     // I at the last sign change
  logic [16:0] integ_before_q, integ_before_d; // I at the sign change before it
  logic [5:0]  age_last_q, age_last_d;         // cycles since the last sign change
  logic [5:0]  age_before_q, age_before_d;     // cycles since the one before it
  logic [1:0]  slew_changes_q, slew_changes_d; // sign changes in the slew gear, to 2
  logic [1:0]  pull_q, pull_d;           // phase pull-in level
  logic [17:0] centre_sum;
  logic [16:0] drift;
  gear_e       forced;                   // the forced gear; 3 reads as tracking
  logic        forced_track;

  always_comb begin
    unique case (force_gear_i)
      2'd0:    forced = GearAcq;
      2'd1:    forced = GearSet;
      default: forced = GearTrk;
    endcase
    forced_track = force_i && (forced == GearTrk);
  end

  always_comb begin
    // Settle test
    // Mahmoud, eq. 3.69, 3.70: the ranges of the first and last EDGE samples of I overlap
    first_min_d = first_min_q; first_max_d = first_max_q;
    last_min_d  = last_min_q;  last_max_d  = last_max_q;
    if (window_q == 5'd0) begin
      first_min_d = integ_i; first_max_d = integ_i;
    end else if (window_q < 5'(EDGE)) begin
      if (integ_i < first_min_q) first_min_d = integ_i;
      if (integ_i > first_max_q) first_max_d = integ_i;
    end
    if (window_q == 5'(WIN - EDGE)) begin
      last_min_d = integ_i; last_max_d = integ_i;
    end else if (window_q > 5'(WIN - EDGE)) begin
      if (integ_i < last_min_q) last_min_d = integ_i;
      if (integ_i > last_max_q) last_max_d = integ_i;
    end
    pass     = (window_q == 5'(WIN - 1)) && (first_max_d >= last_min_d)
            && (last_max_d >= first_min_d);
    window_d = window_q + 5'd1;                  // windows follow on

    // Mean of I over the window
    sum_d  = ((window_q == 5'd0) ? 22'd0 : sum_q) + 22'(integ_i);
    mean_d = (window_q == 5'(WIN - 1)) ? sum_d[21:5] : mean_q;

    // Slew exit test
    // I at the last two sign changes: their mean is the limit cycle's centre, and the
    // drift of I since the one before is the ramp still to follow.
    centre_sum = 18'(integ_i) + 18'(integ_last_q);
    drift      = (integ_i > integ_before_q) ? integ_i - integ_before_q
                                            : integ_before_q - integ_i;

    // Shift gears
    // Up-shifts at once, down-shifts at a sign change after a passed test
    gear_d    = gear_q;
    set_d     = 1'b0;
    set_value = mean_q;
    pending_d = pending_q | (pass && (gear_q == GearAcq || gear_q == GearSet));
    unique case (gear_q)
      GearAcq: if (pending_q && sign_change && !force_i) gear_d = GearSet;
      GearSet: if (pending_q && sign_change && !force_i) gear_d = GearTrk;
      GearTrk: if (run_d >= 7'(SLEW_RUN) && hold_q == 6'd0) gear_d = GearSlew;
      default: if (sign_change && slew_changes_q == 2'd2 && drift <= 17'(SLEW_DRIFT)
                   && age_before_q >= 6'(SLEW_SPAN)) gear_d = GearTrk;
    endcase
    // Restart I at a down-shift
    // From the passed window's mean (Mahmoud, section 3.3.1.4), or the slew limit
    // cycle's centre, never from the limit cycle's extreme at the sign change.
    if (gear_q == GearSlew && gear_d == GearTrk) begin
      set_d     = 1'b1;
      set_value = 17'(centre_sum >> 1);
    end else if (gear_d != gear_q && (gear_q == GearAcq || gear_q == GearSet)) begin
      set_d     = AVG_LOAD;
    end
    // Hold off the slew gear after entering tracking
    hold_d = (gear_d == GearTrk && gear_q != GearTrk) ? 6'(SLEW_HOLD)
           : ((hold_q != 6'd0) ? hold_q - 6'd1 : 6'd0);
    // Track the last two sign changes
    // A slew limit cycle spans SLEW_SPAN cycles at least: a chatter of signs at one
    // zero crossing shows no drift and must not end the slew gear.
    integ_last_d   = sign_change ? integ_i : integ_last_q;
    integ_before_d = sign_change ? integ_last_q : integ_before_q;
    age_last_d     = sign_change ? 6'd0 : ((age_last_q == 6'd63) ? age_last_q : age_last_q + 6'd1);
    age_before_d   = sign_change ? ((age_last_q == 6'd63) ? age_last_q : age_last_q + 6'd1)
                   : ((age_before_q == 6'd63) ? age_before_q : age_before_q + 6'd1);
    slew_changes_d = (gear_q != GearSlew) ? 2'd0
                   : ((sign_change && slew_changes_q != 2'd2) ? slew_changes_q + 2'd1
                                                              : slew_changes_q);
    // Relock on a loss of lock
    if (loss_i && gear_q != GearAcq && !force_i) begin
      gear_d = GearAcq;
      set_d  = 1'b0;
    end
    // Hold the forced gear
    // The slew gear stays part of a forced tracking
    if (force_i && gear_d != forced && !(forced_track && gear_d == GearSlew)) begin
      gear_d = forced;
      set_d  = 1'b0;
      if (forced == GearTrk) hold_d = 6'(SLEW_HOLD);
    end
    if (start_i) begin
      gear_d = GearAcq;
      if (force_i) gear_d = forced;
      set_d  = 1'b0;
      hold_d = forced_track ? 6'(SLEW_HOLD) : 6'd0;
    end

    // Pull the phase in
    // The divider restarts up to 2 ns from ref; pulling that in with the integrator
    // running winds I up. Kp x 2^PULL first, halved at each sign change, I held.
    pull_d = pull_q;
    if (gear_q == GearAcq && sign_change && blank_q == 3'd0 && pull_q != 2'd0)
      pull_d = pull_q - 2'd1;
    if (gear_q == GearAcq && pull_q != 2'd0) begin
      window_d  = 5'd0;
      pending_d = 1'b0;
    end
    if (start_i || (loss_i && gear_q != GearAcq && !force_i)) pull_d = 2'(PULL);
    if (start_i && force_i && forced != GearAcq) pull_d = 2'd0;

    // Restart the window at a gear change
    // Slew and tracking share it: the slew gear is part of tracking
    if (gear_d != gear_q) begin
      pending_d = 1'b0;
      if (!((gear_q == GearTrk && gear_d == GearSlew) || (gear_q == GearSlew && gear_d == GearTrk)))
        window_d = 5'd0;
    end
    if (start_i) begin
      window_d  = 5'd0;
      pending_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q        <= 2'd0;
      blank_q        <= 3'(BLANK);
      slip_q         <= 1'b0;
      slip_up_q      <= 1'b0;
      e_last_q       <= 1'b0;
      run_q          <= 7'd0;
      window_q       <= 5'd0;
      first_min_q    <= '0;
      first_max_q    <= '0;
      last_min_q     <= '0;
      last_max_q     <= '0;
      gear_q         <= GearAcq;
      pending_q      <= 1'b0;
      hold_q         <= 6'd0;
      integ_last_q   <= '0;
      integ_before_q <= '0;
      age_last_q     <= 6'd0;
      age_before_q   <= 6'd0;
      slew_changes_q <= 2'd0;
      pull_q         <= 2'(PULL);
      sum_q          <= '0;
      mean_q         <= '0;
    end else begin
      count_q        <= count_now;
      blank_q        <= blank_d;
      slip_q         <= slip_d;
      slip_up_q      <= slip_up_d;
      e_last_q       <= e_i;
      run_q          <= run_d;
      window_q       <= window_d;
      first_min_q    <= first_min_d;
      first_max_q    <= first_max_d;
      last_min_q     <= last_min_d;
      last_max_q     <= last_max_d;
      gear_q         <= gear_d;
      pending_q      <= pending_d;
      hold_q         <= hold_d;
      integ_last_q   <= integ_last_d;
      integ_before_q <= integ_before_d;
      age_last_q     <= age_last_d;
      age_before_q   <= age_before_d;
      slew_changes_q <= slew_changes_d;
      pull_q         <= pull_d;
      sum_q          <= sum_d;
      mean_q         <= mean_d;
    end
  end

  assign gear_o    = gear_q;
  assign slip_o    = slip_q;
  assign slip_up_o = slip_up_q;
  assign run_o     = run_q;
  assign pull_o    = pull_q;
  assign set_o     = set_d;      // combinational: lartic_lf takes it in the same cycle
  assign set_val_o = set_value;
endmodule
