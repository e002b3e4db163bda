// Lartic control logic
`timescale 1ps/1ps
module lartic_ctrl #(
  parameter int unsigned REG_WAIT = 10000  // 5 tau_ref: tau_ref 8 us at ss, passives +20 %
) (
  input  logic         ref_i,      // clock: 250 MHz reference
  input  logic         rst_ni,     // async: reset, active low, released through two flops
  input  logic [3:0]   addr_i,     // ref: register address
  input  logic [15:0]  wdata_i,    // ref: write data
  input  logic         we_i,       // ref: write strobe
  input  logic         re_i,       // ref: read strobe, rdata_o the cycle after
  output logic [15:0]  rdata_o,    // ref: read data, registered
  input  logic         early_i,    // async: bang-bang detector, 1 = fb rose before ref
  input  logic         fb_i,       // async: divider output, for the slip detector
  input  logic [3:0]   mon_q_i,    // async: ripple4 q[3:0], read only while stopped
  output logic         mon_en_o,   // ref: monitor div2 enable
  output logic         mon_clr_o,  // ref: monitor counter clear, pulse
  output logic         reg_en_o,   // ref: regulator enable
  output logic         byp_o,      // ref: reference filter bypass
  output logic [2:0]   vtrim_o,    // ref: regulator tap 0..4, never 5..7
  output logic [5:0]   band_o,     // ref: DCO band code
  output logic [127:0] fine_o,     // ref: fine thermometer, fine[k] = 1 for k < code
  output logic [3:0]   m_o,        // ref: divp modulus M = N/2, moves only in div_rst
  output logic         div_rst_o,  // ref: divider reset, released on a ref rising edge
  output logic         lock_o,     // ref: lock
  output logic [1:0]   gear_o,     // ref: 0 acquisition, 1 settle, 2 tracking, 3 slew
  output logic [7:0]   code_o      // ref: delta-sigma output 0..128, binary
);
  // Synchronise the reset's release
  logic rst_s1_q, rst_s2_q, rst_n;
  always_ff @(posedge ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_s1_q <= 1'b0;
      rst_s2_q <= 1'b0;
    end else begin
      rst_s1_q <= 1'b1;
      rst_s2_q <= rst_s1_q;
    end
  end
  assign rst_n = rst_s2_q;

  // Cross bbpd -> ref
  // The detector's SR latch settles within 150 ps of ref's rising edge and holds the
  // cycle; this flop takes it at the next rising edge.
  logic early_q;
  always_ff @(posedge ref_i or negedge rst_n) begin
    if (!rst_n) early_q <= 1'b0;
    else        early_q <= early_i;
  end

  // Register block
  logic        enable, warm, research, force_on, mon_run, ratio_write, ratio_found;
  logic [1:0]  force_gear;
  logic [4:0]  ratio;
  logic [16:0] kp_trk, ki_trk;
  logic [15:0] window, thresh;
  logic [5:0]  table_band;
  logic [7:0]  table_fine, kept;
  logic [6:0]  step;
  logic        kept_valid;
  logic        lol_set, search_done, tap_flag, low_flag, mon_done, mon_flag;
  logic [2:0]  seq_state;
  logic [15:0] count;
  logic        search_start, search_write, search_found, search_finish, search_busy;
  logic [2:0]  search_index;
  logic [5:0]  search_result_band, search_band;
  logic [7:0]  search_result_fine, search_fine;
  logic [6:0]  search_step;
  logic        hop_up, hop_down, keep, move, move_busy;
  logic signed [8:0] move_units;
  logic [7:0]  keep_code;
  logic [5:0]  band_q, band_d;
  logic        lock;
  logic [1:0]  gear;
  logic [7:0]  code;

  lartic_regs u_regs (
    .clk_i          (ref_i),
    .rst_ni         (rst_n),
    .addr_i         (addr_i),
    .wdata_i        (wdata_i),
    .we_i           (we_i),
    .re_i           (re_i),
    .rdata_o        (rdata_o),
    .enable_o       (enable),
    .warm_o         (warm),
    .research_o     (research),
    .force_o        (force_on),
    .force_gear_o   (force_gear),
    .mon_run_o      (mon_run),
    .ratio_write_o  (ratio_write),
    .ratio_o        (ratio),
    .ratio_found_o  (ratio_found),
    .kp_trk_o       (kp_trk),
    .ki_trk_o       (ki_trk),
    .window_o       (window),
    .thresh_o       (thresh),
    .band_o         (table_band),
    .fine_o         (table_fine),
    .step_o         (step),
    .kept_o         (kept),
    .kept_valid_o   (kept_valid),
    .lock_i         (lock),
    .lol_set_i      (lol_set),
    .gear_i         (gear),
    .code_i         (code_o),
    .search_done_i  (search_done),
    .seq_state_i    (seq_state),
    .vtrim_i        (vtrim_o),
    .tap_flag_i     (tap_flag),
    .low_flag_i     (low_flag),
    .mon_done_i     (mon_done),
    .mon_count_i    (count),
    .mon_flag_i     (mon_flag),
    .search_start_i (search_start),
    .search_write_i (search_write),
    .search_index_i (search_index),
    .search_band_i  (search_result_band),
    .search_fine_i  (search_result_fine),
    .search_found_i (search_found),
    .search_step_i  (search_step),
    .hop_up_i       (hop_up),
    .hop_down_i     (hop_down),
    .hop_band_i     (band_d),
    .keep_i         (keep),
    .keep_code_i    (keep_code),
    .move_i         (move),
    .move_units_i   (move_units),
    .move_band_i    (band_q),
    .move_fine_i    (keep_code),
    .move_busy_o    (move_busy)
  );

  // Sequencer
  logic tap_active, low_active, tap_req, run, restart, seq_req, search_req, window_done;
  logic step_start, step_busy, step_req;
  logic [6:0] search_window;
  logic [8:0] step_window;
  logic [5:0] step_band;
  logic [7:0] step_fine;
  logic [10:0] measured_step;
  lartic_seq #(.REG_WAIT(REG_WAIT)) u_seq (
    .clk_i           (ref_i),
    .rst_ni          (rst_n),
    .enable_i        (enable),
    .research_i      (research),
    .ratio_write_i   (ratio_write),
    .ratio_found_i   (ratio_found),
    .reg_en_o        (reg_en_o),
    .byp_o           (byp_o),
    .vtrim_o         (vtrim_o),
    .tap_flag_o      (tap_flag),
    .low_flag_o      (low_flag),
    .tap_active_o    (tap_active),
    .low_active_o    (low_active),
    .req_o           (tap_req),
    .step_start_o    (step_start),
    .step_busy_i     (step_busy),
    .done_i          (window_done),
    .count_i         (count),
    .search_start_o  (search_start),
    .search_finish_i (search_finish),
    .search_done_o   (search_done),
    .run_o           (run),
    .restart_o       (restart),
    .state_o         (seq_state)
  );

  lartic_bandstep u_step (
    .clk_i    (ref_i),
    .rst_ni   (rst_n),
    .start_i  (step_start),
    .stop_i   (!enable),
    .busy_o   (step_busy),
    .band_o   (step_band),
    .fine_o   (step_fine),
    .req_o    (step_req),
    .window_o (step_window),
    .done_i   (window_done),
    .count_i  (count),
    .step_o   (measured_step)
  );

  lartic_bandsearch u_search (
    .clk_i          (ref_i),
    .rst_ni         (rst_n),
    .start_i        (search_start),
    .stop_i         (!enable),
    .busy_o         (search_busy),
    .finish_o       (search_finish),
    .band_o         (search_band),
    .fine_o         (search_fine),
    .req_o          (search_req),
    .req_window_o   (search_window),
    .done_i         (window_done),
    .count_i        (count),
    .step_i         (measured_step),
    .write_o        (search_write),
    .index_o        (search_index),
    .result_band_o  (search_result_band),
    .result_fine_o  (search_result_fine),
    .result_found_o (search_found),
    .result_step_o  (search_step)
  );

  // Share the monitor front end
  // The sequencer's windows (band step, tap, low end, search) and the monitor's never
  // overlap. Monitor windows run in lock, or with a forced gear for bring-up; acquisition
  // would flag every window.
  assign seq_req = step_req || tap_req || search_req;
  lartic_mon u_mon (
    .clk_i        (ref_i),
    .rst_ni       (rst_n),
    .mon_q_i      (mon_q_i),
    .mon_en_o     (mon_en_o),
    .mon_clr_o    (mon_clr_o),
    .req_i        (seq_req),
    .req_window_i (step_busy ? step_window : (tap_active || low_active) ? 9'd64
                                           : 9'(search_window)),
    .done_o       (window_done),
    .count_o      (count),
    .run_i        (mon_run && run && (lock || force_on)),
    .abort_i      (ratio_write || research || !run || !(lock || force_on)),
    .ratio_i      (ratio),
    .window_i     (window),
    .thresh_i     (thresh),
    .mon_done_o   (mon_done),
    .mon_flag_o   (mon_flag)
  );

  // Restart the loop
  // The dividers stay in reset while the loop is off, and 2 cycles after a restart; band,
  // m and I load meanwhile, and the reset is released on a ref rising edge.
  logic [1:0] sequence_q, sequence_d;
  logic       div_rst_q, div_rst_d, warm_q, warm_d;
  logic [3:0] m_q, m_d;
  always_comb begin
    sequence_d = (sequence_q == 2'd2) ? sequence_q : sequence_q + 2'd1;
    if (!run || restart) sequence_d = 2'd0;
    div_rst_d = (sequence_d != 2'd2);
    m_d       = div_rst_q ? ratio[4:1] : m_q;
    if (ratio[4:1] < 4'd6) m_d = m_q;
    warm_d    = div_rst_q ? (warm && kept_valid) : warm_q;

    // Set the band: the table's at a restart, then the hops
    band_d = band_q;
    if (div_rst_q)                  band_d = table_band;
    if (hop_up && band_q != 6'd63)  band_d = band_q + 6'd1;
    if (hop_down && band_q != 6'd0) band_d = band_q - 6'd1;
  end

  always_ff @(posedge ref_i or negedge rst_n) begin
    if (!rst_n) begin
      sequence_q <= 2'd0;
      div_rst_q  <= 1'b1;
      m_q        <= 4'd6;
      band_q     <= 6'd0;
      warm_q     <= 1'b0;
    end else begin
      sequence_q <= sequence_d;
      div_rst_q  <= div_rst_d;
      m_q        <= m_d;
      band_q     <= band_d;
      warm_q     <= warm_d;
    end
  end

  // Loop
  logic        start, slip, slip_up, loss, set, lol_reset;  // lol_reset: the regs keep their own
  logic [16:0] set_val, integ;
  logic        level;
  logic [6:0]  run_length;
  logic [1:0]  boost;
  logic [7:0]  loop_code;
  logic [127:0] loop_fine, search_thermometer;
  // Start at the RATIO write's own edge: lock and gear change at once (R5)
  assign start = div_rst_q || restart;

  lartic_lf u_lf (
    .clk_i       (ref_i),
    .rst_ni      (rst_n),
    .load_i      (start),
    .init_i      (warm_d ? kept : table_fine),
    .init_frac_i (6'd0),
    .gear_i      (gear),
    .kp_trk_i    (kp_trk),
    .ki_trk_i    (ki_trk),
    .level_i     (level),
    .boost_i     (boost),
    .e_i         (early_q),
    .kick_i      (slip && gear == 2'd0),
    .kick_up_i   (slip_up),
    .set_i       (set),
    .set_val_i   (set_val),
    .hop_en_i    (run && !start && step != 7'd0),
    .band_min_i  (band_q == 6'd0),
    .band_max_i  (band_q == 6'd63),
    .step_i      (step),
    .hop_up_o    (hop_up),
    .hop_down_o  (hop_down),
    .integ_o     (integ),
    .code_o      (loop_code),
    .fine_o      (loop_fine)
  );

  lartic_fac u_fac (
    .clk_i        (ref_i),
    .rst_ni       (rst_n),
    .start_i      (start),
    .hop_i        (hop_up || hop_down),
    .hop_up_i     (hop_up),
    .step_i       (step),
    .e_i          (early_q),
    .fb_i         (fb_i),
    .integ_i      (integ),
    .code_i       (loop_code),
    .loss_i       (loss),
    .force_i      (force_on),
    .force_gear_i (force_gear),
    .gear_o       (gear),
    .slip_o       (slip),
    .slip_up_o    (slip_up),
    .run_o        (run_length),
    .boost_o      (boost),
    .level_o      (level),
    .set_o        (set),
    .set_val_o    (set_val)
  );

  lartic_lockdet u_lockdet (
    .clk_i   (ref_i),
    .rst_ni  (rst_n),
    .start_i (start),
    .gear_i  (gear),
    .e_i     (early_q),
    .slip_i  (slip),
    .run_i   (run_length),
    .boost_i (boost[1]),
    .lock_o  (lock),
    .loss_o  (loss),
    .lol_o   (lol_reset)
  );

  // Keep the code a locked ratio holds
  logic [7:0] rounded;
  always_comb begin
    rounded   = 8'((18'(integ) + 18'd512) >> 10);
    keep_code = (rounded > 8'd128) ? 8'd128 : rounded;
    keep      = lock && run && !start;
    lol_set   = loss && lock;
  end

  // Follow a drift of the locked code
  // Reference: the code at the first lock after a restart, then at each move. A drift of 8
  // units from it moves the table (R6), the present entry to the present code. A hop before
  // that first lock moved the present entry alone. A relock after a loss of lock keeps the
  // reference, so a drift over the loss counts once.
  logic [5:0]  reference_band_q;
  logic [7:0]  reference_fine_q;
  logic        fresh_q, lock_last_q;
  logic signed [15:0] drift;
  always_comb begin
    drift = (16'(band_q) - 16'(reference_band_q)) * 16'(step) + 16'(keep_code) - 16'(reference_fine_q);
    move  = lock && lock_last_q && run && !start && !move_busy
         && (drift >= 16'sd8 || drift <= -16'sd8);
    if (drift > 16'sd255)       move_units = 9'sd255;
    else if (drift < -16'sd255) move_units = -9'sd255;
    else                        move_units = 9'(drift);
  end
  always_ff @(posedge ref_i or negedge rst_n) begin
    if (!rst_n) begin
      reference_band_q <= 6'd0;
      reference_fine_q <= 8'd0;
      fresh_q          <= 1'b1;
      lock_last_q      <= 1'b0;
    end else begin
      lock_last_q <= lock;
      if (div_rst_q) fresh_q <= 1'b1;
      if ((lock && !lock_last_q && fresh_q) || move) begin
        reference_band_q <= band_q;
        reference_fine_q <= keep_code;
      end
      if (lock && !lock_last_q) fresh_q <= 1'b0;
    end
  end

  // Drive the DCO: the step's, the tap's, the low end's and the search's codes, then the loop's
  always_comb begin
    for (int j = 0; j < 128; j++) search_thermometer[j] = (search_fine > 8'(j));
  end
  assign band_o    = step_busy ? step_band : tap_active ? 6'd0 : low_active ? 6'd63
                   : (search_busy ? search_band : band_q);
  assign fine_o    = step_busy ? {128{step_fine[7]}} : tap_active ? '0 : low_active ? '1
                   : (search_busy ? search_thermometer : loop_fine);
  assign code      = step_busy ? step_fine : tap_active ? 8'd0 : low_active ? 8'd128
                   : (search_busy ? search_fine : loop_code);
  assign code_o    = code;
  assign m_o       = m_q;
  assign div_rst_o = div_rst_q;
  assign lock_o    = lock;
  assign gear_o    = gear;

  logic unused;
  assign unused = lol_reset;
endmodule
