// Lartic register block
`timescale 1ps/1ps
module lartic_regs #(
  parameter int unsigned W_MAX = 2048  // longest monitor window: W N/2 fits 16 bits at N = 24
) (
  input  logic        clk_i,           // ref: the 250 MHz reference
  input  logic        rst_ni,          // ref: reset, released synchronously to clk_i
  input  logic [3:0]  addr_i,          // ref: register address
  input  logic [15:0] wdata_i,         // ref: write data
  input  logic        we_i,            // ref: write strobe
  input  logic        re_i,            // ref: read strobe
  output logic [15:0] rdata_o,         // ref: read data, the cycle after re_i
  // Control fields
  output logic        enable_o,        // ref: CTRL.enable
  output logic        warm_o,          // ref: CTRL.warm
  output logic        research_o,      // ref: pulse, CTRL.research written 1
  output logic        force_o,         // ref: CTRL.force
  output logic [1:0]  force_gear_o,    // ref: CTRL.force_gear
  output logic        mon_run_o,       // ref: CTRL.mon_run
  output logic        ratio_write_o,   // ref: pulse, a RATIO write accepted
  output logic [4:0]  ratio_o,         // ref: N of the last accepted RATIO write, 0 before
  output logic        ratio_found_o,   // ref: ratio_o is a ratio with a band
  output logic [16:0] kp_trk_o,        // ref: tracking Kp, integrator LSBs
  output logic [16:0] ki_trk_o,        // ref: tracking Ki, integrator LSBs
  output logic [15:0] window_o,        // ref: MON_WINDOW, W
  output logic [15:0] thresh_o,        // ref: MON_THRESH, T
  // Entries of the present ratio
  output logic [5:0]  band_o,          // ref: table band of ratio_o
  output logic [7:0]  fine_o,          // ref: table fine start of ratio_o
  output logic [6:0]  step_o,          // ref: measured band step of ratio_o, fine units
  output logic [7:0]  kept_o,          // ref: kept fine code of ratio_o
  output logic        kept_valid_o,    // ref: kept code valid
  // Status from the logic
  input  logic        lock_i,          // ref: lock
  input  logic        lol_set_i,       // ref: pulse: a held lock was lost
  input  logic [1:0]  gear_i,          // ref: gear
  input  logic [7:0]  code_i,          // ref: delta-sigma output
  input  logic        search_done_i,   // ref: band search done
  input  logic [2:0]  seq_state_i,     // ref: sequencer state
  input  logic [2:0]  vtrim_i,         // ref: tap chosen, 0..4
  input  logic        tap_flag_i,      // ref: no tap reached the threshold
  input  logic        low_flag_i,      // ref: the low end is out of reach at the tap
  input  logic        mon_done_i,      // ref: pulse: a monitor window ended
  input  logic [15:0] mon_count_i,     // ref: with mon_done_i, its count
  input  logic        mon_flag_i,      // ref: with mon_done_i, the count was off by more than T
  // Table updates
  input  logic        search_start_i,  // ref: pulse: search starts, drop every entry
  input  logic        search_write_i,  // ref: pulse: write one ratio's search result
  input  logic [2:0]  search_index_i,  // ref: its ratio, (N - 12)/2
  input  logic [5:0]  search_band_i,   // ref: band found
  input  logic [7:0]  search_fine_i,   // ref: fine start interpolated
  input  logic        search_found_i,  // ref: a band within reach
  input  logic [6:0]  search_step_i,   // ref: band step measured
  input  logic        hop_up_i,        // ref: pulse: the loop hopped a band up
  input  logic        hop_down_i,      // ref: pulse: the loop hopped a band down
  input  logic [5:0]  hop_band_i,      // ref: with a hop, the new band
  input  logic        keep_i,          // ref: locked: keep the present code
  input  logic [7:0]  keep_code_i,     // ref: with keep_i, the code
  input  logic        move_i,          // ref: pulse: the present ratio drifted, move the table
  input  logic signed [8:0] move_units_i, // ref: with move_i, the drift in the ratio's fine units
  input  logic [5:0]  move_band_i,     // ref: with move_i, the present band
  input  logic [7:0]  move_fine_i,     // ref: with move_i, the present code
  output logic        move_busy_o      // ref: the other entries are still moving
);
  localparam logic [3:0] AddrCtrl = 4'h0, AddrRatio = 4'h1, AddrGains = 4'h2, AddrLock = 4'h3,
                         AddrWindow = 4'h4, AddrThresh = 4'h5, AddrCount = 4'h6,
                         AddrSel = 4'h7, AddrTable = 4'h8, AddrStatus = 4'h9, AddrVtrim = 4'hA,
                         AddrKept = 4'hB;

  function automatic logic ratio_ok(input logic [4:0] n);
    return !n[0] && n >= 5'd12 && n <= 5'd24;
  endfunction

  // Index a ratio's entry; any other N reads entry 0
  function automatic logic [2:0] index_of(input logic [4:0] n);
    return ratio_ok(n) ? 3'(n[4:1] - 4'd6) : 3'd0;
  endfunction

  // Control state
  logic        enable_q, warm_q, force_q, mon_run_q;
  logic [1:0]  force_gear_q;
  logic [4:0]  ratio_q, sel_q;
  logic [3:0]  kp_shift_q, ki_shift_q;
  logic [15:0] window_q, thresh_q, count_q;
  logic        lol_q, mon_flag_q, bad_q;
  logic [15:0] rdata_q;

  // Band table, one entry a ratio
  logic [5:0]  band_q  [7];
  logic [7:0]  fine_q  [7];
  logic        found_q [7];
  logic [6:0]  step_q  [7];
  logic [7:0]  kept_q  [7];
  logic        valid_q [7];

  // Judge a write
  // A refused write changes nothing and sets bad_write.
  logic       write, bad;
  logic [2:0] sel_index, ratio_index, write_index;
  always_comb begin
    write       = we_i;
    sel_index   = index_of(sel_q);
    ratio_index = index_of(ratio_q);
    write_index = index_of(wdata_i[4:0]);
    bad         = 1'b0;
    if (we_i) begin
      unique case (addr_i)
        AddrRatio:  bad = !ratio_ok(wdata_i[4:0]) || !search_done_i
                       || !found_q[write_index];
        AddrGains:  bad = wdata_i[3:0] > 4'd14 || wdata_i[7:4] > 4'd11;
        AddrWindow: bad = wdata_i == 16'd0 || wdata_i > 16'(W_MAX);
        AddrSel:    bad = !ratio_ok(wdata_i[4:0]);
        AddrTable:  bad = !search_done_i || wdata_i[13:6] > 8'd128;
        AddrKept:   bad = !search_done_i || wdata_i[7:0] > 8'd128;
        default:    bad = 1'b0;
      endcase
    end
    if (bad) write = 1'b0;
  end

  // Move the fine start with a hop
  logic [8:0] hop_sum;
  logic [7:0] hop_fine;
  always_comb begin
    hop_sum = hop_up_i ? 9'(fine_q[ratio_index]) - 9'(step_q[ratio_index])
                       : 9'(fine_q[ratio_index]) + 9'(step_q[ratio_index]);
    if (hop_sum[8])              hop_fine = hop_up_i ? 8'd0 : 8'd128;
    else if (hop_sum > 9'd128)   hop_fine = 8'd128;
    else                         hop_fine = hop_sum[7:0];
  end

  // Move the other entries by the same drift
  // vdd and temperature scale every ratio's period alike, and a fine unit is the same
  // period at every band, so a drift of d units at N0 is d N0 / N units at N. Each entry
  // then steps whole bands until its fine start lies within half a step of 64. One band
  // step a cycle, at most 70 cycles for the six entries.
  logic              walk_q, walk_d;          // moving entries
  logic              load_q, load_d;          // the next cycle loads entry walk_index_q
  logic [2:0]        walk_index_q, walk_index_d, skip_index_q, skip_index_d;
  logic signed [12:0] drift_q, drift_d;       // the drift times N0/2, fine units
  logic signed [10:0] value_q, value_d;       // the entry's fine start, being moved
  logic signed [10:0] kept_value_q, kept_value_d;
  logic [5:0]        walk_band_q, walk_band_d;
  logic [3:0]        half_ratio;              // N/2 of the entry
  logic [12:0]       drift_abs;
  logic [10:0]       magnitude;               // at most 4095 / 6
  logic signed [10:0] shift;                  // the drift at the entry's ratio
  logic signed [10:0] half_step;
  logic signed [10:0] entry_step;
  logic              write_back;
  always_comb begin
    // Scale the drift to the entry's ratio, rounded
    half_ratio = 4'(walk_index_q) + 4'd6;
    drift_abs  = drift_q[12] ? 13'(-drift_q) : 13'(drift_q);
    magnitude  = 11'((drift_abs + 13'(half_ratio >> 1)) / 13'(half_ratio));
    shift      = drift_q[12] ? -11'(magnitude) : 11'(magnitude);
    entry_step = 11'(step_q[walk_index_q]);
    half_step  = 11'(step_q[walk_index_q] >> 1);

    walk_d       = walk_q;
    load_d       = load_q;
    walk_index_d = walk_index_q;
    skip_index_d = skip_index_q;
    drift_d      = drift_q;
    value_d      = value_q;
    kept_value_d = kept_value_q;
    walk_band_d  = walk_band_q;
    write_back   = 1'b0;

    // Load the entry, step its band towards fine 64, write it back
    if (walk_q && load_q) begin
      value_d      = 11'(fine_q[walk_index_q]) + shift;
      kept_value_d = 11'(kept_q[walk_index_q]) + shift;
      walk_band_d  = band_q[walk_index_q];
      load_d       = 1'b0;
    end else if (walk_q) begin
      if (value_q > 11'sd64 + half_step && walk_band_q != 6'd63 && entry_step != 11'sd0) begin
        walk_band_d  = walk_band_q + 6'd1;
        value_d      = value_q - entry_step;
        kept_value_d = kept_value_q - entry_step;
      end else if (value_q < 11'sd64 - half_step && walk_band_q != 6'd0 && entry_step != 11'sd0) begin
        walk_band_d  = walk_band_q - 6'd1;
        value_d      = value_q + entry_step;
        kept_value_d = kept_value_q + entry_step;
      end else begin
        write_back   = found_q[walk_index_q] && walk_index_q != skip_index_q;
        load_d       = 1'b1;
        walk_index_d = walk_index_q + 3'd1;
        if (walk_index_q == 3'd6) walk_d = 1'b0;
      end
    end

    // Start a move; a search drops one in progress
    if (search_start_i) walk_d = 1'b0;
    if (move_i && !walk_q) begin
      walk_d       = 1'b1;
      load_d       = 1'b1;
      walk_index_d = 3'd0;
      skip_index_d = ratio_index;
      drift_d      = 13'(move_units_i) * 13'(ratio_q[4:1]);
    end
  end

  // Read a register
  logic [6:0]  band_fail;
  logic [15:0] read_value;
  always_comb begin
    for (int i = 0; i < 7; i++) band_fail[i] = search_done_i && !found_q[i];
    unique case (addr_i)
      AddrCtrl:   read_value = {9'd0, mon_run_q, force_gear_q, force_q, 1'b0, warm_q, enable_q};
      AddrRatio:  read_value = {11'd0, ratio_q};
      AddrGains:  read_value = {8'd0, ki_shift_q, kp_shift_q};
      AddrLock:   read_value = {4'd0, code_i, gear_i, lol_q, lock_i};
      AddrWindow: read_value = window_q;
      AddrThresh: read_value = thresh_q;
      AddrCount:  read_value = count_q;
      AddrSel:    read_value = {11'd0, sel_q};
      AddrTable:  read_value = {found_q[sel_index], 1'b0, fine_q[sel_index], band_q[sel_index]};
      AddrStatus: read_value = {seq_state_i, tap_flag_i, bad_q, mon_flag_q, band_fail,
                                search_done_i, lol_q, lock_i};
      AddrVtrim:  read_value = {12'd0, low_flag_i, vtrim_i};
      AddrKept:   read_value = {valid_q[sel_index], step_q[sel_index], kept_q[sel_index]};
      default:    read_value = 16'd0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q     <= 1'b1;
      warm_q       <= 1'b0;
      force_q      <= 1'b0;
      force_gear_q <= 2'd0;
      mon_run_q    <= 1'b0;
      ratio_q      <= 5'd0;
      sel_q        <= 5'd12;
      kp_shift_q   <= 4'd7;
      ki_shift_q   <= 4'd2;
      window_q     <= 16'd64;
      thresh_q     <= 16'd2;
      count_q      <= 16'd0;
      lol_q        <= 1'b0;
      mon_flag_q   <= 1'b0;
      bad_q        <= 1'b0;
      rdata_q      <= 16'd0;
      for (int i = 0; i < 7; i++) begin
        band_q[i]  <= 6'd0;
        fine_q[i]  <= 8'd64;
        found_q[i] <= 1'b0;
        step_q[i]  <= 7'd0;
        kept_q[i]  <= 8'd0;
        valid_q[i] <= 1'b0;
      end
    end else begin
      // Take the status
      if (lol_set_i) lol_q <= 1'b1;
      if (mon_done_i) begin
        count_q <= mon_count_i;
        if (mon_flag_i) mon_flag_q <= 1'b1;
      end
      if (bad) bad_q <= 1'b1;
      if (re_i) rdata_q <= read_value;

      // Keep the locked code and follow band hops
      if (keep_i && ratio_ok(ratio_q)) begin
        kept_q[ratio_index]  <= keep_code_i;
        valid_q[ratio_index] <= 1'b1;
      end
      // Move the fine start by the step with the band
      if ((hop_up_i || hop_down_i) && ratio_ok(ratio_q)) begin
        band_q[ratio_index] <= hop_band_i;
        fine_q[ratio_index] <= hop_fine;
      end

      // Move the table with a drift: the present entry to the present code
      if (move_i && !walk_q && ratio_ok(ratio_q)) begin
        band_q[ratio_index] <= move_band_i;
        fine_q[ratio_index] <= move_fine_i;
      end
      if (write_back) begin
        band_q[walk_index_q] <= walk_band_q;
        fine_q[walk_index_q] <= (value_q < 0) ? 8'd0 : ((value_q > 11'sd128) ? 8'd128 : value_q[7:0]);
        if (kept_value_q < 0 || kept_value_q > 11'sd128) valid_q[walk_index_q] <= 1'b0;
        else kept_q[walk_index_q] <= kept_value_q[7:0];
      end

      // Write a register
      if (write) begin
        unique case (addr_i)
          AddrCtrl: begin
            enable_q     <= wdata_i[0];
            warm_q       <= wdata_i[1];
            force_q      <= wdata_i[3];
            force_gear_q <= wdata_i[5:4];
            mon_run_q    <= wdata_i[6];
          end
          AddrRatio:  ratio_q <= wdata_i[4:0];
          AddrGains:  begin kp_shift_q <= wdata_i[3:0]; ki_shift_q <= wdata_i[7:4]; end
          AddrLock:   if (wdata_i[1]) lol_q <= 1'b0;
          AddrWindow: window_q <= wdata_i;
          AddrThresh: thresh_q <= wdata_i;
          AddrSel:    sel_q <= wdata_i[4:0];
          AddrTable: begin
            band_q[sel_index]  <= wdata_i[5:0];
            fine_q[sel_index]  <= wdata_i[13:6];
            found_q[sel_index] <= wdata_i[15];
          end
          AddrStatus: begin
            if (wdata_i[1])  lol_q      <= 1'b0;
            if (wdata_i[10]) mon_flag_q <= 1'b0;
            if (wdata_i[11]) bad_q      <= 1'b0;
          end
          AddrKept: begin
            kept_q[sel_index]  <= wdata_i[7:0];
            step_q[sel_index]  <= wdata_i[14:8];
            valid_q[sel_index] <= wdata_i[15];
          end
          default: ;
        endcase
      end

      // Drop the table for a search, then take its results
      if (search_start_i) begin
        for (int i = 0; i < 7; i++) begin
          found_q[i] <= 1'b0;
          valid_q[i] <= 1'b0;
        end
      end
      if (search_write_i) begin
        band_q[search_index_i]  <= search_band_i;
        fine_q[search_index_i]  <= search_fine_i;
        found_q[search_index_i] <= search_found_i;
        step_q[search_index_i]  <= search_step_i;
        valid_q[search_index_i] <= 1'b0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      walk_q       <= 1'b0;
      load_q       <= 1'b0;
      walk_index_q <= 3'd0;
      skip_index_q <= 3'd0;
      drift_q      <= '0;
      value_q      <= '0;
      kept_value_q <= '0;
      walk_band_q  <= 6'd0;
    end else begin
      walk_q       <= walk_d;
      load_q       <= load_d;
      walk_index_q <= walk_index_d;
      skip_index_q <= skip_index_d;
      drift_q      <= drift_d;
      value_q      <= value_d;
      kept_value_q <= kept_value_d;
      walk_band_q  <= walk_band_d;
    end
  end

  assign move_busy_o   = walk_q;
  assign rdata_o       = rdata_q;
  assign enable_o      = enable_q;
  assign warm_o        = warm_q;
  assign research_o    = write && addr_i == AddrCtrl && wdata_i[2];
  assign force_o       = force_q;
  assign force_gear_o  = force_gear_q;
  assign mon_run_o     = mon_run_q;
  assign ratio_write_o = write && addr_i == AddrRatio;
  assign ratio_o       = ratio_q;
  assign ratio_found_o = ratio_ok(ratio_q) && found_q[ratio_index];
  assign kp_trk_o      = 17'd1 << kp_shift_q;
  assign ki_trk_o      = 17'd1 << ki_shift_q;
  assign window_o      = window_q;
  assign thresh_o      = thresh_q;
  assign band_o        = band_q[ratio_index];
  assign fine_o        = fine_q[ratio_index];
  assign step_o        = step_q[ratio_index];
  assign kept_o        = kept_q[ratio_index];
  assign kept_valid_o  = valid_q[ratio_index];
endmodule
