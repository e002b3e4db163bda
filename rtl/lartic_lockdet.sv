// Lartic lock detector
`timescale 1ps/1ps
module lartic_lockdet #(
  parameter int unsigned WINDOW   = 32, // reference cycles judged for lock
  parameter int unsigned EDGE     = 8,  // cycles at each end that need a sign change
  parameter int unsigned LOSS_RUN = 64  // equal signs in tracking that mean loss of lock
) (
  input  logic       clk_i,     // ref: the 250 MHz reference
  input  logic       rst_ni,    // ref: reset, released synchronously to clk_i
  input  logic       start_i,   // ref: reset sequence running: lock cleared
  input  logic [1:0] gear_i,    // ref: 0 acquisition, 1 settle, 2 tracking, 3 slew
  input  logic       e_i,       // ref: early through the loop's one flop
  input  logic       slip_i,    // ref: cycle slip (pulse, lartic_fac)
  input  logic [6:0] run_i,     // ref: present run of equal signs (lartic_fac)
  input  logic       boost_i,   // ref: the slew gear's Ki raised x4 or more on this run (lartic_fac)
  output logic       lock_o,    // ref: locked
  output logic       loss_o,    // ref: loss-of-lock event this cycle (to lartic_fac)
  output logic       lol_o      // ref: sticky: a held lock was lost since reset
);
  localparam logic [1:0]  GearTrk = 2'd2, GearSlew = 2'd3;
  localparam int unsigned CW = $clog2(WINDOW + 1);

  logic              tracking;
  logic [WINDOW-2:0] signs_q;            // e of the previous cycles, newest in bit 0
  logic [WINDOW-1:0] signs;              // e over the window ending with this cycle
  logic [CW-1:0]     clean_q, clean_d;   // cycles in tracking with no slip, saturating
  logic              newest_mixed, oldest_mixed, window_ok;
  logic              lock_q, lock_d, lol_q, lol_d;
  logic [1:0]        released_q;         // two cycles after the reset sequence

  always_comb begin
    tracking = (gear_i == GearTrk) || (gear_i == GearSlew);
    loss_o   = slip_i || (tracking && run_i >= 7'(LOSS_RUN));

    // Judge the window ending with this cycle
    // Decisions up to the release edge saw the held divider: in no window.
    signs   = {signs_q, e_i};
    // A boosted run swings f by thousands of ppm, beyond what the window's phase bound covers:
    // lock rises only WINDOW cycles after one, and a held lock stays.
    clean_d = (!tracking || slip_i || boost_i || released_q != 2'b00) ? '0
            : ((clean_q >= CW'(WINDOW)) ? clean_q : clean_q + 1'b1);
    // Both signs among the first and among the last EDGE samples: the phase crossed
    // zero twice, more than WINDOW - 2 EDGE cycles apart.
    newest_mixed = (signs[EDGE-1:0] != '0) && (signs[EDGE-1:0] != '1);
    oldest_mixed = (signs[WINDOW-1:WINDOW-EDGE] != '0)
                && (signs[WINDOW-1:WINDOW-EDGE] != '1);
    window_ok    = (clean_d >= CW'(WINDOW)) && newest_mixed && oldest_mixed;

    // Hold lock until a loss, leaving tracking or the reset sequence
    lock_d = (lock_q || window_ok) && tracking;
    lol_d  = lol_q;
    if (loss_o) begin
      if (lock_q) lol_d = 1'b1;
      lock_d  = 1'b0;
      clean_d = '0;
    end
    if (start_i) begin
      lock_d  = 1'b0;
      clean_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      signs_q    <= '0;
      clean_q    <= '0;
      lock_q     <= 1'b0;
      lol_q      <= 1'b0;
      released_q <= 2'b00;
    end else begin
      signs_q    <= signs[WINDOW-2:0];
      clean_q    <= clean_d;
      lock_q     <= lock_d;
      lol_q      <= lol_d;
      released_q <= {released_q[0], start_i};
    end
  end

  assign lock_o = lock_q;
  assign lol_o  = lol_q;
endmodule
