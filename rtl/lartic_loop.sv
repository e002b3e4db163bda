// Lartic loop logic
`timescale 1ps/1ps
module lartic_loop #(
  parameter int unsigned KP_ACQ0    = 32768, // loop-filter gains, integrator LSBs (lartic_lf)
  parameter int unsigned KI_ACQ0    = 2048,
  parameter int unsigned KP_ACQ     = 8192,
  parameter int unsigned KI_ACQ     = 256,
  parameter int unsigned KP_SET0    = 2048,
  parameter int unsigned KI_SET0    = 64,
  parameter int unsigned KP_SET     = 512,
  parameter int unsigned KI_SET     = 16,
  parameter int unsigned KP_TRK     = 128,
  parameter int unsigned KI_TRK     = 4,
  parameter int unsigned SLEW_KP_SH = 2,
  parameter int unsigned SLEW_KI_SH = 5,
  parameter int unsigned SLEW_RUN   = 16,   // equal signs before the slew gear (lartic_fac)
  parameter int unsigned SLEW_HOLD  = 16,   // cycles after entering tracking with no slew gear
  parameter bit          AVG_LOAD   = 1'b1, // down-shift loads I with the measured mean code
  parameter int unsigned DW         = 6     // fraction bits the delta-sigma dithers
) (
  input  logic         ref_i,        // clock: 250 MHz reference
  input  logic         rst_ni,       // async: reset, active low
  input  logic         early_i,      // async: bang-bang detector, 1 = fb rose before ref
  input  logic         fb_i,         // async: divider output, for the slip detector
  input  logic [5:0]   band_init_i,  // static: band code loaded at reset
  input  logic [7:0]   fine_init_i,  // static: trimmed fine code 0..128 loaded into I
  input  logic [5:0]   fine_frac_i,  // static: fraction loaded into I, 1/64 unit
  input  logic [4:0]   ratio_i,      // static: even ratio N = 12..24
  input  logic         force_i,      // static: hold the gear at force_gear_i (bring-up)
  input  logic [1:0]   force_gear_i, // static: 0 acquisition, 1 settle, 2 tracking
  output logic [127:0] fine_o,       // ref: fine thermometer, fine[k] = 1 for k < code
  output logic [5:0]   band_o,       // ref: band code
  output logic [3:0]   m_o,          // ref: divp modulus M = N/2, moves only in div_rst
  output logic         div_rst_o,    // ref: divider reset, released on a ref rising edge
  output logic         lock_o,       // ref: lock
  output logic [1:0]   gear_o,       // ref: 0 acquisition, 1 settle, 2 tracking, 3 slew
  output logic         lol_o,        // ref: loss of lock, sticky
  output logic [7:0]   code_o,       // ref: delta-sigma output 0..128, binary
  output logic [16:0]  integ_o,      // ref: integrator, 7.10
  output logic         slip_o        // ref: cycle-slip pulse
);
  // Synchronise the reset's release
  logic rst_s1_q, rst_s2_q;
  always_ff @(posedge ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_s1_q <= 1'b0;
      rst_s2_q <= 1'b0;
    end else begin
      rst_s1_q <= 1'b1;
      rst_s2_q <= rst_s1_q;
    end
  end
  logic rst_n;
  assign rst_n = rst_s2_q;

  // Hold the dividers in reset 2 cycles after release
  // Band, m and I load meanwhile.
  logic [1:0] sequence_q, sequence_d;
  logic       div_rst_q, div_rst_d;
  logic [5:0] band_q, band_d;
  logic [4:0] ratio_q, ratio_d;
  always_comb begin
    sequence_d = (sequence_q == 2'd2) ? sequence_q : sequence_q + 2'd1;
    div_rst_d  = (sequence_d != 2'd2);
    band_d     = div_rst_q ? band_init_i : band_q;
    ratio_d    = div_rst_q ? ratio_i     : ratio_q;
  end
  always_ff @(posedge ref_i or negedge rst_n) begin
    if (!rst_n) begin
      sequence_q <= 2'd0;
      div_rst_q  <= 1'b1;
      band_q     <= 6'd0;
      ratio_q    <= 5'd0;
    end else begin
      sequence_q <= sequence_d;
      div_rst_q  <= div_rst_d;
      band_q     <= band_d;
      ratio_q    <= ratio_d;
    end
  end

  // Cross bbpd -> ref
  // The detector's SR latch settles within 150 ps of ref's rising edge and holds the
  // cycle; this flop takes it at the next rising edge.
  logic early_q;
  always_ff @(posedge ref_i or negedge rst_n) begin
    if (!rst_n) early_q <= 1'b0;
    else        early_q <= early_i;
  end

  logic        start;
  logic [1:0]  gear;
  logic        slip, slip_up, loss, set, level;
  logic [16:0] set_val;
  logic [6:0]  run;
  logic [1:0]  boost;
  logic [16:0] integ;
  logic        hop_up, hop_down;   // never high: hops disabled
  assign start = div_rst_q;

  lartic_lf #(
    .KP_ACQ0(KP_ACQ0), .KI_ACQ0(KI_ACQ0), .KP_ACQ(KP_ACQ), .KI_ACQ(KI_ACQ),
    .KP_SET0(KP_SET0), .KI_SET0(KI_SET0), .KP_SET(KP_SET), .KI_SET(KI_SET),
    .SLEW_KP_SH(SLEW_KP_SH), .SLEW_KI_SH(SLEW_KI_SH),
    .DW(DW)
  ) u_lf (
    .clk_i       (ref_i),
    .rst_ni      (rst_n),
    .load_i      (start),
    .init_i      (fine_init_i),
    .init_frac_i (fine_frac_i),
    .gear_i      (gear),
    .kp_trk_i    (17'(KP_TRK)),
    .ki_trk_i    (17'(KI_TRK)),
    .level_i     (level),
    .boost_i     (boost),
    .e_i         (early_q),
    .kick_i      (slip && gear == 2'd0),
    .kick_up_i   (slip_up),
    .set_i       (set),
    .set_val_i   (set_val),
    .hop_en_i    (1'b0),          // band static here: no hop
    .band_min_i  (1'b0),
    .band_max_i  (1'b0),
    .step_i      (7'd0),
    .hop_up_o    (hop_up),
    .hop_down_o  (hop_down),
    .integ_o     (integ),
    .code_o      (code_o),
    .fine_o      (fine_o)
  );

  lartic_fac #(.SLEW_RUN(SLEW_RUN), .SLEW_HOLD(SLEW_HOLD), .AVG_LOAD(AVG_LOAD)) u_fac (
    .clk_i        (ref_i),
    .rst_ni       (rst_n),
    .start_i      (start),
    .hop_i        (1'b0),          // band static here: no hop
    .hop_up_i     (1'b0),
    .step_i       (7'd0),
    .e_i          (early_q),
    .fb_i         (fb_i),
    .integ_i      (integ),
    .code_i       (code_o),
    .loss_i       (loss),
    .force_i      (force_i),
    .force_gear_i (force_gear_i),
    .gear_o       (gear),
    .slip_o       (slip),
    .slip_up_o    (slip_up),
    .run_o        (run),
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
    .run_i   (run),
    .boost_i (boost[1]),
    .lock_o  (lock_o),
    .loss_o  (loss),
    .lol_o   (lol_o)
  );

  assign band_o    = band_q;
  assign m_o       = ratio_q[4:1];
  assign div_rst_o = div_rst_q;
  assign gear_o    = gear;
  assign integ_o   = integ;
  assign slip_o    = slip;

  logic unused;
  assign unused = hop_up ^ hop_down;
endmodule
