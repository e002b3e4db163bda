// Lartic frequency monitor
`timescale 1ps/1ps
module lartic_mon (
  input  logic        clk_i,          // ref: the 250 MHz reference
  input  logic        rst_ni,         // ref: reset, released synchronously to clk_i
  input  logic [3:0]  mon_q_i,        // async: ripple4 q[3:0], sampled only while stopped
  output logic        mon_en_o,       // ref: div2 enable, count while high
  output logic        mon_clr_o,      // ref: counter clear, one-cycle pulse
  // Sequencer's windows (tap choice, band search)
  input  logic        req_i,          // ref: level: start a window when the front end is free
  input  logic [8:0]  req_window_i,   // ref: its length, ref cycles
  output logic        done_o,         // ref: pulse: the sequencer's window ends at this edge
  output logic [15:0] count_o,        // ref: with done_o: the DCO/2 count
  // Monitor windows
  input  logic        run_i,          // ref: monitor windows back to back
  input  logic        abort_i,        // ref: pulse: drop a monitor window in progress
  input  logic [4:0]  ratio_i,        // ref: N, latched at the window's start
  input  logic [15:0] window_i,       // ref: W, latched at the window's start
  input  logic [15:0] thresh_i,       // ref: T, latched at the window's start
  output logic        mon_done_o,     // ref: pulse: a monitor window ends at this edge
  output logic        mon_flag_o      // ref: with mon_done_o: count off W N/2 by more than T
);
  typedef enum logic [2:0] {
    Idle  = 3'd0,
    Clear = 3'd1,
    Count = 3'd2,
    Wait1 = 3'd3,
    Wait2 = 3'd4
  } state_e;

  // Count overflows in the monitor's domain
  // q[3] falls once each 16 counts. The counter is cleared with the ripple and read only
  // while the ripple is stopped; it saturates, so a count far too high still reads high.
  logic        ovf_rst_n;
  logic [11:0] ovf_q;
  assign ovf_rst_n = rst_ni && !mon_clr_o;
  always_ff @(negedge mon_q_i[3] or negedge ovf_rst_n) begin
    if (!ovf_rst_n)          ovf_q <= 12'd0;
    else if (ovf_q != '1)    ovf_q <= ovf_q + 12'd1;
  end

  state_e      state_q, state_d;
  logic        en_q, en_d, clr_q, clr_d, owner_q, owner_d;  // owner 1: the sequencer
  logic [15:0] left_q, left_d, window_q, window_d, thresh_q, thresh_d;
  logic [4:0]  ratio_q, ratio_d;
  logic [15:0] count;
  logic [31:0] expected, error;
  logic        ending, start_seq, start_mon;

  always_comb begin
    // Read the stopped counter
    count    = {ovf_q, mon_q_i};
    expected = (32'(window_q) * 32'(ratio_q)) >> 1;
    error    = (32'(count) > expected) ? 32'(count) - expected : expected - 32'(count);
    ending   = (state_q == Wait2);

    // Start the next window: the sequencer first, never both
    start_seq = (state_q == Idle || ending) && req_i;
    start_mon = (state_q == Idle || ending) && !req_i && run_i && !abort_i;

    state_d  = state_q;
    en_d     = 1'b0;
    clr_d    = 1'b0;
    left_d   = left_q;
    owner_d  = owner_q;
    window_d = window_q;
    thresh_d = thresh_q;
    ratio_d  = ratio_q;
    unique case (state_q)
      Clear: begin
        en_d    = 1'b1;
        left_d  = window_q - 16'd1;
        state_d = Count;
      end
      Count: begin
        en_d   = (left_q != 16'd0);
        left_d = left_q - 16'd1;
        if (left_q == 16'd0) state_d = Wait1;
      end
      Wait1:   state_d = Wait2;
      default: state_d = Idle;
    endcase

    // Latch the window's N, W and T at its start
    if (start_seq || start_mon) begin
      state_d  = Clear;
      clr_d    = 1'b1;
      owner_d  = start_seq;
      window_d = start_seq ? 16'(req_window_i) : window_i;
      thresh_d = thresh_i;
      ratio_d  = ratio_i;
    end

    // Drop a monitor window
    if (abort_i && !owner_q && state_q != Idle) begin
      state_d = Idle;
      en_d    = 1'b0;
      clr_d   = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= Idle;
      en_q     <= 1'b0;
      clr_q    <= 1'b0;
      owner_q  <= 1'b0;
      left_q   <= 16'd0;
      window_q <= 16'd64;
      thresh_q <= 16'd0;
      ratio_q  <= 5'd0;
    end else begin
      state_q  <= state_d;
      en_q     <= en_d;
      clr_q    <= clr_d;
      owner_q  <= owner_d;
      left_q   <= left_d;
      window_q <= window_d;
      thresh_q <= thresh_d;
      ratio_q  <= ratio_d;
    end
  end

  assign mon_en_o   = en_q;
  assign mon_clr_o  = clr_q;
  assign done_o     = ending && owner_q;
  assign count_o    = count;
  assign mon_done_o = ending && !owner_q && !abort_i;
  assign mon_flag_o = error > 32'(thresh_q);
endmodule
