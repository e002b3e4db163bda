// Lartic start-up sequencer
`timescale 1ps/1ps
module lartic_seq #(
  // 5 tau_ref: tau_ref is 8 us at ss with the passives +20 %, 40 us at 250 MHz
  parameter int unsigned REG_WAIT  = 10000,
  // 0.6 us with byp high after a tap change (design review S3)
  parameter int unsigned TAP_WAIT  = 150,
  // F_thr = 7.6 GHz (S1): 7.6 GHz / 2 x 64 ref cycles = 972.8 counts
  parameter int unsigned TAP_COUNT = 973,
  // 3.0 GHz / 2 x 64 ref cycles = 384 counts; the window reads +-1 count, so a die whose
  // band 63, fine 128 runs at 3.0 GHz reads at most 385, and only a count above that shows
  // the low end out of reach (one count is 0.26 % at 3.0 GHz)
  parameter int unsigned LOW_COUNT = 385,
  // the band step's three 256-cycle windows and its arithmetic, about 830 cycles, run at
  // the end of the regulator's wait
  parameter int unsigned STEP_LEAD = 1000
) (
  input  logic        clk_i,            // ref: the 250 MHz reference
  input  logic        rst_ni,           // ref: reset, released synchronously to clk_i
  input  logic        enable_i,         // ref: CTRL.enable
  input  logic        research_i,       // ref: pulse: drop the table, search again
  input  logic        ratio_write_i,    // ref: pulse: a RATIO write accepted
  input  logic        ratio_found_i,    // ref: the present ratio has a band
  output logic        reg_en_o,         // ref: regulator enable
  output logic        byp_o,            // ref: reference filter bypass
  output logic [2:0]  vtrim_o,          // ref: regulator tap 0..4, never 5..7
  output logic        tap_flag_o,       // ref: no tap reached F_thr
  output logic        low_flag_o,       // ref: band 63, fine 128 above 3.0 GHz at the tap
  output logic        tap_active_o,     // ref: judging a tap: band 0, fine 0
  output logic        low_active_o,     // ref: judging the low end: band 63, fine 128
  output logic        req_o,            // ref: level: a tap or low-end window wanted (lartic_mon)
  output logic        step_start_o,     // ref: pulse: measure the band step
  input  logic        step_busy_i,      // ref: the band step is being measured
  input  logic        done_i,           // ref: pulse: the window ends at this edge
  input  logic [15:0] count_i,          // ref: with done_i, the DCO/2 count
  output logic        search_start_o,   // ref: pulse: start the band search
  input  logic        search_finish_i,  // ref: pulse: the band search wrote its last ratio
  output logic        search_done_o,    // ref: the band table is complete
  output logic        run_o,            // ref: the loop runs
  output logic        restart_o,        // ref: pulse: restart the loop at the present ratio
  output logic [2:0]  state_o           // ref: state, STATUS[15:13]
);
  typedef enum logic [2:0] {
    Off    = 3'd0,   // enable low
    Settle = 3'd1,   // regulator on, 5 tau_ref
    Tap    = 3'd2,   // choosing the tap
    Search = 3'd3,   // band search
    Ready  = 3'd4,   // waiting for RATIO
    Run    = 3'd5,   // loop running
    Low    = 3'd6    // counting the low end at the chosen tap
  } state_e;

  localparam logic [2:0] TopTap = 3'd4;

  state_e      state_q, state_d;
  logic [13:0] wait_q, wait_d;
  logic [2:0]  tap_q, tap_d;
  logic        low_q, low_d;
  logic        flag_q, flag_d, done_q, done_d, counting_q, counting_d, restart_d;
  logic        search_start_d, step_start_d, stepped_q, stepped_d;

  always_comb begin
    state_d        = state_q;
    wait_d         = (wait_q != 14'd0) ? wait_q - 14'd1 : 14'd0;
    tap_d          = tap_q;
    low_d          = low_q;
    flag_d         = flag_q;
    done_d         = done_q;
    counting_d     = counting_q;
    stepped_d      = stepped_q;
    search_start_d = 1'b0;
    step_start_d   = 1'b0;
    restart_d      = 1'b0;
    unique case (state_q)
      Off: if (enable_i) begin
        state_d   = Settle;
        wait_d    = 14'(REG_WAIT);
        tap_d     = 3'd0;
        flag_d    = 1'b0;
        low_d     = 1'b0;
        done_d    = 1'b0;
        stepped_d = 1'b0;
      end
      Settle: begin
        // Measure the band step near the wait's end; leave once both are done
        if (!stepped_q && wait_q <= 14'(STEP_LEAD)) begin
          step_start_d = 1'b1;
          stepped_d    = 1'b1;
        end
        if (wait_q == 14'd0 && stepped_q && !step_busy_i) begin
          state_d    = Tap;
          counting_d = 1'b1;
        end
      end
      Tap: begin
        // Judge a tap: the lowest that reaches F_thr is kept
        if (!counting_q && wait_q == 14'd0) counting_d = 1'b1;
        if (done_i) begin
          if (count_i >= 16'(TAP_COUNT) || tap_q == TopTap) begin
            flag_d  = count_i < 16'(TAP_COUNT);
            state_d = Low;
          end else begin
            tap_d  = tap_q + 3'd1;
            wait_d = 14'(TAP_WAIT);
          end
          counting_d = 1'b0;
        end
      end
      Low: begin
        // Count the low end at the kept tap: a status bit, never a tap change
        if (!counting_q) counting_d = 1'b1;
        if (done_i) begin
          low_d          = count_i > 16'(LOW_COUNT);
          state_d        = Search;
          search_start_d = 1'b1;
          counting_d     = 1'b0;
        end
      end
      Search: if (search_finish_i) begin
        done_d = 1'b1;
        if (ratio_found_i) begin
          state_d   = Run;
          restart_d = 1'b1;
        end else begin
          state_d = Ready;
        end
      end
      Ready: if (ratio_write_i) begin
        state_d   = Run;
        restart_d = 1'b1;
      end
      Run: restart_d = ratio_write_i;
      default: state_d = Off;
    endcase

    // Search again on request
    if (research_i && (state_q == Ready || state_q == Run)) begin
      state_d        = Search;
      done_d         = 1'b0;
      search_start_d = 1'b1;
      restart_d      = 1'b0;
    end
    if (!enable_i) begin
      state_d    = Off;
      done_d     = 1'b0;
      counting_d = 1'b0;
      restart_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= Off;
      wait_q     <= 14'd0;
      tap_q      <= 3'd0;
      low_q      <= 1'b0;
      flag_q     <= 1'b0;
      done_q     <= 1'b0;
      counting_q <= 1'b0;
      stepped_q  <= 1'b0;
    end else begin
      state_q    <= state_d;
      wait_q     <= wait_d;
      tap_q      <= tap_d;
      low_q      <= low_d;
      flag_q     <= flag_d;
      done_q     <= done_d;
      counting_q <= counting_d;
      stepped_q  <= stepped_d;
    end
  end

  assign reg_en_o       = state_q != Off;
  assign byp_o          = state_q == Off || state_q == Settle || state_q == Tap || state_q == Low;
  assign vtrim_o        = tap_q;
  assign tap_flag_o     = flag_q;
  assign low_flag_o     = low_q;
  assign tap_active_o   = state_q == Tap;
  assign low_active_o   = state_q == Low;
  assign req_o          = (state_q == Tap || state_q == Low) && counting_q && !done_i;
  assign search_start_o = search_start_d;
  assign step_start_o   = step_start_d;
  assign search_done_o  = done_q;
  assign run_o          = state_q == Run;
  assign restart_o      = restart_d;
  assign state_o        = state_q;
endmodule
