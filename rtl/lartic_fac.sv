// Lartic frequency acquisition controller
`timescale 1ps/1ps
module lartic_fac #(
  parameter int unsigned SPAN_MIN   = 8,    // shortest span of whole limit cycles measured
  parameter int unsigned SPAN_HOLD  = 8,    // cycles into the upper step before a span opens
  parameter int unsigned UP_RUN     = 24,   // equal signs in a lower step: back up one step
  parameter int unsigned SLEW_RUN   = 16,   // equal signs in tracking before the slew gear
  parameter int unsigned SLEW_HOLD  = 16,   // cycles after entering tracking with no slew gear
  parameter int unsigned SLEW_RAMP  = 6,    // equal signs in the slew gear's first step before Ki rises
  parameter int unsigned SLEW_STEP  = 12,   // cycles after Ki rose in which a crossing ends a phase step
  parameter int unsigned SLEW_DRIFT = 128,  // slew exit: I drift over one limit cycle, LSB
  parameter int unsigned SLEW_SPAN  = 4,    // slew exit: cycles that limit cycle spans at least
  parameter int unsigned BOOST_RUN  = 16,   // equal signs in the slew gear before Ki first doubles
  parameter int unsigned BOOST_EVERY = 4,   // equal signs between doublings, a power of 2
  parameter int unsigned SLEW_BOOST = 44,   // the same on the slew gear's first run
  parameter int unsigned BOOST_MAX  = 3,    // doublings at most: Ki x8
  parameter int unsigned BLANK      = 4,    // cycles after the divider reset with no slip test
  parameter bit          AVG_LOAD   = 1'b1  // down-shift loads I with the measured mean code
) (
  input  logic        clk_i,        // ref: the 250 MHz reference
  input  logic        rst_ni,       // ref: reset, released synchronously to clk_i
  input  logic        start_i,      // ref: reset sequence running, dividers held
  input  logic        hop_i,        // ref: a band hop this cycle
  input  logic        hop_up_i,     // ref: with hop_i, 1 = the band rose (the code falls by the step)
  input  logic [6:0]  step_i,       // ref: measured band step, fine units
  input  logic        e_i,          // ref: early through the loop's one flop
  input  logic        fb_i,         // async: divider output, the feedback clock
  input  logic [16:0] integ_i,      // ref: loop-filter integrator, 7.10
  input  logic [7:0]  code_i,       // ref: delta-sigma output, the code the DCO runs at
  input  logic        loss_i,       // ref: loss of lock this cycle, from lartic_lockdet
  input  logic        force_i,      // static: hold the gear at force_gear_i
  input  logic [1:0]  force_gear_i, // static: 0 acquisition, 1 settle, 2 tracking
  output logic [1:0]  gear_o,       // ref: 0 acquisition, 1 settle, 2 tracking, 3 slew
  output logic        level_o,      // ref: step within a gear: acquisition, settle 0 upper,
                                    //   1 lower; slew 0 Kp raised, 1 Kp and Ki raised
  output logic        slip_o,       // ref: one-cycle pulse, a cycle slip seen
  output logic        slip_up_o,    // ref: with slip_o, 1 = fb fast, the code must rise
  output logic [6:0]  run_o,        // ref: present run of equal signs, saturating
  output logic [1:0]  boost_o,      // ref: doublings of Ki on the present run (lartic_lf)
  output logic        set_o,        // ref: one-cycle pulse with a shift: load I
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

  // Count runs of equal signs, and sum the code over the run
  // A run starts and ends at a zero crossing of the phase, so the code's mean over it is
  // the frequency target, whatever shape I took meanwhile.
  // A band hop moves every code of the run by the step, so the sum moves with it.
  logic        e_last_q, sign_change;
  logic [6:0]  run_q, run_d;
  logic [14:0] run_sum_q, run_sum_d;
  logic [15:0] run_sum;
  logic [13:0] run_shift;
  always_comb begin
    sign_change = (e_i != e_last_q);
    run_d = sign_change ? 7'd1 : ((run_q == 7'd127) ? run_q : run_q + 7'd1);
    run_sum   = sign_change ? 16'(code_i)
              : ((run_q == 7'd127) ? 16'(run_sum_q) : 16'(run_sum_q) + 16'(code_i));
    run_shift = step_i * run_d;
    if (hop_i && hop_up_i)  run_sum = (run_sum > 16'(run_shift)) ? run_sum - 16'(run_shift) : '0;
    if (hop_i && !hop_up_i) run_sum = run_sum + 16'(run_shift);
    run_sum_d = run_sum[15] ? 15'h7fff : run_sum[14:0];
    if (start_i) begin
      run_d     = 7'd0;
      run_sum_d = '0;
    end
  end

  gear_e       gear_q, gear_d;
  logic        level_q, level_d;         // step within acquisition or settle
  logic [6:0]  dwell_q, dwell_d;         // cycles in the present step, saturating

  // Measure the code's mean over whole limit cycles
  // Between two sign changes of the same direction the phase returns to zero within one
  // cycle's step, so the code's mean there is the frequency target within (Kp + x)/span,
  // whatever I did meanwhile. The span opens at a sign change and closes at the first
  // one of the same direction at least SPAN_MIN cycles later.
  // A divider released near half a reference period off wraps the phase at once: no span
  // opens in the upper step's first SPAN_HOLD cycles, where the slip detector is blank.
  // A wrap's sign change comes up to 2 cycles after its slip: none opens within 3 cycles.
  logic        open_q, open_n, open_d;   // a span is being measured
  logic [1:0]  slip_age_q, slip_age_d;   // cycles since a slip, saturating at 3
  logic        dir_q, dir_d;             // e after the sign change that opened it
  logic [6:0]  span_q, span_d;           // cycles in the span
  logic [14:0] sum_q, sum_d;             // the code summed over the span
  logic        closes;                   // the span closes this cycle
  logic [20:0] mean_sixtyfourths;        // the span's mean code, 1/64 unit
  logic [16:0] estimate;                 // the same in I's 7.10, saturated
  always_comb begin
    slip_age_d = slip_q ? 2'd0 : ((slip_age_q == 2'd3) ? slip_age_q : slip_age_q + 2'd1);
    closes = open_q && sign_change && (e_i == dir_q) && (span_q >= 7'(SPAN_MIN));
    // Share one divider: the slew gear takes the run's mean, the others the span's
    if (gear_q == GearSlew)
      mean_sixtyfourths = {run_sum_q, 6'd0} / 21'((run_q == 7'd0) ? 7'd1 : run_q);
    else
      mean_sixtyfourths = {sum_q, 6'd0} / 21'((span_q == 7'd0) ? 7'd1 : span_q);
    estimate = (mean_sixtyfourths >= 21'(128 * 64)) ? 17'h1ffff : 17'({mean_sixtyfourths[12:0], 4'd0});
    open_n = open_q;
    dir_d  = dir_q;
    span_d = span_q + 7'd1;
    sum_d  = sum_q + 15'(code_i);
    if (sign_change && (!open_q || closes) && slip_age_q == 2'd3
        && !(gear_q == GearAcq && !level_q && dwell_q < 7'(SPAN_HOLD))) begin
      open_n = 1'b1;
      dir_d  = e_i;
      span_d = 7'd1;
      sum_d  = 15'(code_i);
    end else if (!open_q || span_q == 7'd127) begin
      open_n = 1'b0;
      span_d = 7'd0;
      sum_d  = '0;
    end
  end

  logic        down, up, fresh;          // fresh: a shift that is not a down-shift
  logic [5:0]  hold_q, hold_d;           // cycles left with no slew gear
  logic        set_d;
  logic [16:0] set_value;
  logic [16:0] integ_last_q, integ_last_d;     // I at the last sign change
  logic [16:0] integ_before_q, integ_before_d; // I at the sign change before it
  logic [5:0]  age_last_q, age_last_d;         // cycles since the last sign change
  logic [5:0]  age_before_q, age_before_d;     // cycles since the one before it
  logic [1:0]  slew_changes_q, slew_changes_d; // sign changes since Ki rose, to 2
  logic [16:0] integ_base_q, integ_base_d;     // I at the start of the run that raised Ki
  logic        base_stale_q, base_stale_d;     // a band hop since the last sign change
  logic [3:0]  ramp_age_q, ramp_age_d;         // cycles since Ki rose, saturating
  logic        phase_reset_q, phase_reset_d;   // I taken back to its base, no quiet spell since
  logic [5:0]  quiet_q, quiet_d;               // cycles since the slew gear, saturating
  logic [17:0] centre_sum;
  logic [1:0]  boost_q, boost_d;               // doublings of Ki on the present run
  logic [6:0]  boost_from;                     // run at which Ki first doubles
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
    // Find the slew limit cycle's centre and drift
    // I at the last two sign changes: their mean is the limit cycle's centre, and the
    // drift of I since the one before is the ramp still to follow.
    centre_sum = 18'(integ_i) + 18'(integ_last_q);
    drift      = (integ_i > integ_before_q) ? integ_i - integ_before_q
                                            : integ_before_q - integ_i;

    // Shift down a step when a span closes, I at the span's mean code
    // The phase is then within one step of zero, and the next step's Kp exceeds the error
    // the estimate leaves (design review D2).
    down = (gear_q == GearAcq || gear_q == GearSet) && closes;
    if (force_i && ((forced == GearAcq && level_q) || (forced == GearSet && level_q)))
      down = 1'b0;
    // Shift up a step on a long run: the residual exceeds the step's Kp
    up = (run_d >= 7'(UP_RUN)) && (dwell_q >= 7'(UP_RUN))
      && ((gear_q == GearAcq && level_q) || gear_q == GearSet);
    if (force_i && forced == GearSet && !level_q) up = 1'b0;

    gear_d    = gear_q;
    level_d   = level_q;
    fresh     = 1'b0;
    dwell_d   = (dwell_q == 7'd127) ? dwell_q : dwell_q + 7'd1;
    set_d     = 1'b0;
    set_value = 17'(centre_sum >> 1);
    if (down) begin
      set_d     = AVG_LOAD;
      set_value = estimate;
      dwell_d = 7'd0;
      level_d = !level_q;
      if (level_q && gear_q == GearAcq) gear_d = GearSet;
      if (level_q && gear_q == GearSet) begin
        gear_d  = GearTrk;
        level_d = 1'b0;
      end
    end else if (up) begin
      fresh   = 1'b1;
      dwell_d = 7'd0;
      level_d = !level_q;
      if (!level_q) gear_d = GearAcq;
    end

    // Enter and leave the slew gear
    // A phase step needs only Kp, a frequency step needs I. The first step raises Kp and a
    // sign change ends it, I as tracking left it. A run SLEW_RAMP cycles longer raises Ki
    // too: a 5 us supply ramp outgrows the loss-of-lock run if Ki waits longer (R6).
    integ_base_d  = integ_base_q;
    base_stale_d  = (!sign_change && base_stale_q) || hop_i;
    ramp_age_d    = (ramp_age_q == 4'd15) ? ramp_age_q : ramp_age_q + 4'd1;
    phase_reset_d = phase_reset_q;
    quiet_d       = (gear_q == GearSlew) ? 6'd0 : ((quiet_q == 6'd63) ? quiet_q : quiet_q + 6'd1);
    unique case (gear_q)
      GearTrk: if (run_d >= 7'(SLEW_RUN) && hold_q == 6'd0) begin
        gear_d  = GearSlew;
        level_d = 1'b0;
        if (quiet_q == 6'd63) phase_reset_d = 1'b0;
      end
      GearSlew: begin
        if (!level_q) begin
          if (sign_change) gear_d = GearTrk;
          else if (run_d >= 7'(SLEW_RUN + SLEW_RAMP)) begin
            level_d      = 1'b1;
            integ_base_d = integ_last_q;
            ramp_age_d   = 4'd0;
          end
        end else if (sign_change && slew_changes_q == 2'd0) begin
          // End a phase step: a crossing soon after Ki rose
          // I returns to its value before the run and Kp alone takes back the overshoot.
          // A frequency step taken for one comes back within 63 cycles: its next crossing
          // keeps the ramp-matched I.
          // A band hop since moved I by the band step: a phase step then leaves I as it is.
          set_d = 1'b1;
          if (!phase_reset_q && ramp_age_q < 4'(SLEW_STEP)) begin
            set_d         = !base_stale_q;
            set_value     = integ_base_q;
            level_d       = 1'b0;
            phase_reset_d = 1'b1;
          end else begin
            // Match I to a frequency step: the code's mean over the run, in the present band
            set_value = estimate;
          end
        end else if (sign_change && boost_q != 2'd0) begin
          // End a boosted run, I at the code's mean over it
          set_d     = 1'b1;
          set_value = estimate;
        end else if (sign_change && slew_changes_q == 2'd2 && drift <= 17'(SLEW_DRIFT)
                     && age_before_q >= 6'(SLEW_SPAN)) begin
          // Leave once the limit cycle stops drifting, I at its centre
          gear_d  = GearTrk;
          level_d = 1'b0;
          set_d   = 1'b1;
        end
      end
      default: ;
    endcase

    // Hold off the slew gear after entering tracking
    hold_d = (gear_d == GearTrk && gear_q != GearTrk && gear_q != GearSlew) ? 6'(SLEW_HOLD)
           : ((hold_q != 6'd0) ? hold_q - 6'd1 : 6'd0);
    // Track the last two sign changes
    // A slew limit cycle spans SLEW_SPAN cycles at least: a chatter of signs at one
    // zero crossing shows no drift and must not end the slew gear.
    // The first cycle after the reset sequence counts as a sign change: a forced tracking
    // start may run from there into the slew gear with no sign change at all.
    integ_last_d   = (sign_change || run_q == 7'd0) ? (set_d ? set_value : integ_i) : integ_last_q;
    integ_before_d = sign_change ? integ_last_q : integ_before_q;
    age_last_d     = sign_change ? 6'd0 : ((age_last_q == 6'd63) ? age_last_q : age_last_q + 6'd1);
    age_before_d   = sign_change ? ((age_last_q == 6'd63) ? age_last_q : age_last_q + 6'd1)
                   : ((age_before_q == 6'd63) ? age_before_q : age_before_q + 6'd1);
    slew_changes_d = (gear_q != GearSlew || !level_q) ? 2'd0
                   : ((sign_change && slew_changes_q != 2'd2) ? slew_changes_q + 2'd1
                                                              : slew_changes_q);

    // Restart acquisition on a slip, or on a loss of lock outside tracking
    // A long run in tracking leaves the slew gear matching f and taking the phase back, which
    // acquisition would throw away: lock falls, the gear stays, and a slip still restarts.
    if (!force_i && ((loss_i && (slip_q || !(gear_q == GearTrk || gear_q == GearSlew))
                      && gear_q != GearAcq) || (slip_q && gear_q == GearAcq && level_q))) begin
      gear_d  = GearAcq;
      level_d = 1'b0;
      dwell_d = 7'd0;
      set_d   = 1'b0;
      fresh   = 1'b1;
    end
    // Restart the step's time at a band hop before tracking
    if (hop_i && (gear_q == GearAcq || gear_q == GearSet) && !force_i) begin
      gear_d  = GearAcq;
      level_d = 1'b0;
      dwell_d = 7'd0;
      set_d   = 1'b0;
      fresh   = 1'b1;
    end

    // Hold the forced gear
    // The slew gear stays part of a forced tracking
    if (force_i && gear_d != forced && !(forced_track && gear_d == GearSlew)) begin
      gear_d  = forced;
      level_d = 1'b0;
      dwell_d = 7'd0;
      set_d   = 1'b0;
      fresh   = 1'b1;
      if (forced == GearTrk) hold_d = 6'(SLEW_HOLD);
    end
    if (start_i) begin
      gear_d  = GearAcq;
      if (force_i) gear_d = forced;
      level_d = 1'b0;
      dwell_d = 7'd0;
      set_d   = 1'b0;
      fresh   = 1'b1;
      hold_d  = forced_track ? 6'(SLEW_HOLD) : 6'd0;
    end

    // Keep a band hop's step in I: a load in the same cycle would overwrite it
    if (hop_i) set_d = 1'b0;

    // Double Ki every BOOST_EVERY equal signs of a long run in the slew gear's Ki step
    // The first run waits past a phase step's crossing (SLEW_STEP after Ki rose). Sooner, a
    // 1 ns reference step is taken back inside the loss-of-lock run and never reads as a loss.
    boost_from = (slew_changes_q == 2'd0) ? 7'(SLEW_BOOST) : 7'(BOOST_RUN);
    boost_d = boost_q;
    if (run_d >= boost_from && ((run_d - boost_from) & 7'(BOOST_EVERY - 1)) == 7'd0
        && boost_q != 2'(BOOST_MAX))
      boost_d = boost_q + 2'd1;
    if (start_i || sign_change || gear_d != gear_q || level_d != level_q
        || !(gear_q == GearSlew && level_q))
      boost_d = 2'd0;

    // Measure afresh in a new step, from its first sign change
    // A slip moves the phase a whole cycle: the span in progress is void
    open_d = (fresh || down || slip_q) ? 1'b0 : open_n;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q        <= 2'd0;
      blank_q        <= 3'(BLANK);
      slip_q         <= 1'b0;
      slip_up_q      <= 1'b0;
      e_last_q       <= 1'b0;
      run_q          <= 7'd0;
      open_q         <= 1'b0;
      slip_age_q     <= 2'd3;
      dir_q          <= 1'b0;
      span_q         <= 7'd0;
      sum_q          <= '0;
      gear_q         <= GearAcq;
      level_q        <= 1'b0;
      dwell_q        <= 7'd0;
      hold_q         <= 6'd0;
      integ_last_q   <= '0;
      integ_before_q <= '0;
      age_last_q     <= 6'd0;
      age_before_q   <= 6'd0;
      slew_changes_q <= 2'd0;
      integ_base_q   <= '0;
      base_stale_q   <= 1'b0;
      ramp_age_q     <= 4'd0;
      phase_reset_q  <= 1'b0;
      quiet_q        <= 6'd63;
      run_sum_q      <= '0;
      boost_q        <= 2'd0;
    end else begin
      count_q        <= count_now;
      blank_q        <= blank_d;
      slip_q         <= slip_d;
      slip_up_q      <= slip_up_d;
      e_last_q       <= e_i;
      run_q          <= run_d;
      open_q         <= open_d;
      slip_age_q     <= slip_age_d;
      dir_q          <= dir_d;
      span_q         <= span_d;
      sum_q          <= sum_d;
      gear_q         <= gear_d;
      level_q        <= level_d;
      dwell_q        <= dwell_d;
      hold_q         <= hold_d;
      integ_last_q   <= integ_last_d;
      integ_before_q <= integ_before_d;
      age_last_q     <= age_last_d;
      age_before_q   <= age_before_d;
      slew_changes_q <= slew_changes_d;
      integ_base_q   <= integ_base_d;
      base_stale_q   <= base_stale_d;
      ramp_age_q     <= ramp_age_d;
      phase_reset_q  <= phase_reset_d;
      quiet_q        <= quiet_d;
      run_sum_q      <= run_sum_d;
      boost_q        <= boost_d;
    end
  end

  assign gear_o    = gear_q;
  assign level_o   = level_q;
  assign slip_o    = slip_q;
  assign slip_up_o = slip_up_q;
  assign run_o     = run_q;
  assign boost_o   = boost_q;
  assign set_o     = set_d;      // combinational: lartic_lf takes it in the same cycle
  assign set_val_o = set_value;
endmodule
