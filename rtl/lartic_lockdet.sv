// lartic_lockdet: lock and loss-of-lock detection of the Lartic PLL (design review R7, R9).
//
// Lock rises when the settle test passes in the tracking gear (a whole 32-cycle window
// of the integrator quiet, lartic_fac) and no cycle slip has been seen for 32 cycles.
// It does not ask for sign changes of e: the loop's own limit cycle makes runs of about
// 5 equal signs (R9). Lock is kept through the slew gear.
// Loss of lock: a cycle slip, or 64 equal signs in tracking (slew included). Its event
// sends the controller back to acquisition (relock from the present band); the sticky
// flag records that a held lock was lost, until reset. A reference phase step of about
// 25 ps recovers well inside the 64-sign run (R7).
//
// Clock domain: every port is in the ref domain (clk_i).
`timescale 1ps/1ps
module lartic_lockdet #(
  parameter int unsigned QUIET    = 32, // cycles with no slip before lock may rise
  parameter int unsigned LOSS_RUN = 64  // equal signs in tracking that mean loss of lock
) (
  input  logic       clk_i,     // ref: the 250 MHz reference
  input  logic       rst_ni,    // ref: reset, released synchronously to clk_i
  input  logic       start_i,   // ref: reset sequence running: lock cleared
  input  logic [1:0] gear_i,    // ref: 0 acquisition, 1 settle, 2 tracking, 3 slew
  input  logic       pass_i,    // ref: settle test passed (pulse, lartic_fac)
  input  logic       slip_i,    // ref: cycle slip (pulse, lartic_fac)
  input  logic [6:0] run_i,     // ref: present run of equal signs (lartic_fac)
  output logic       lock_o,    // ref: locked
  output logic       loss_o,    // ref: loss-of-lock event this cycle (to lartic_fac)
  output logic       lol_o      // ref: sticky: a held lock was lost since reset
);
  localparam logic [1:0] GearTrk = 2'd2, GearSlew = 2'd3;

  logic       tracking;
  logic [5:0] quiet_q, quiet_d;   // cycles since the last slip, saturating at QUIET
  logic       lock_q, lock_d, lol_q, lol_d;

  always_comb begin
    tracking = (gear_i == GearTrk) || (gear_i == GearSlew);
    loss_o   = slip_i || (tracking && run_i >= 7'(LOSS_RUN));

    quiet_d = slip_i ? 6'd0 : ((quiet_q >= 6'(QUIET)) ? quiet_q : quiet_q + 6'd1);

    lock_d = lock_q;
    lol_d  = lol_q;
    if (gear_i == GearTrk && pass_i && quiet_q >= 6'(QUIET)) lock_d = 1'b1;
    if (loss_o) begin
      if (lock_q) lol_d = 1'b1;
      lock_d = 1'b0;
    end
    if (start_i) begin
      lock_d  = 1'b0;
      quiet_d = 6'd0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      quiet_q <= 6'd0;
      lock_q  <= 1'b0;
      lol_q   <= 1'b0;
    end else begin
      quiet_q <= quiet_d;
      lock_q  <= lock_d;
      lol_q   <= lol_d;
    end
  end

  assign lock_o = lock_q;
  assign lol_o  = lol_q;
endmodule
