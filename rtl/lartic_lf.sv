// lartic_lf: the bang-bang loop filter of the Lartic PLL, its first-order delta-sigma
// dither and the fine-bank thermometer decode.
//
//   I[k]    = sat_I( I[k-1] + Ki(gear) * e[k] + kick[k] )      integrator, 7.10 fixed point
//   v[k]    = sat_v( I[k] + Kp(gear) * e[k] )                   0 .. 128.0 units
//   code[k] = min(128, floor(v[k]) + carry[k])                  first-order delta-sigma on
//   acc[k]  = (acc[k-1] + frac6(v[k])) mod 64                   the top 6 fraction bits
//   fine[j] = (code[k] > j), j = 0..127                         thermometer, 129 levels
//
// e = +1 when early = 1 (fb rose before ref: the DCO is fast), and the code rises (more
// capacitance, lower f). One unit is one fine capacitor (about 0.09 % of f at 6 GHz).
// sat_I holds I in 0 .. 128 - 2^-10; sat_v holds v in 0 .. 128.0; the carry is added
// after sat_v and saturated again, so neither the code nor the dither ever wraps
// (design review R3). Ki >= 1 LSB = 2^-10 unit in every gear (R4).
// Gains are integrator LSBs (2^-10 unit). They are parameters in this first cut; the
// register block will drive the same values later (architecture, Logic, GAINS).
// Kick: the acquisition controller's frequency-sign step, added on a cycle slip.
//
// Clock domain: every port is in the ref domain (clk_i); none crosses.
`timescale 1ps/1ps
module lartic_lf #(
  parameter int unsigned KP_ACQ    = 8192, // acquisition: 8 units, holds a +-8 unit error
  parameter int unsigned KI_ACQ    = 256,  // acquisition: 1/4 unit a cycle, Kp/Ki = 32
  parameter int unsigned KP_SET    = 1024, // settle: 1 unit
  parameter int unsigned KI_SET    = 32,   // settle: 1/32 unit, Kp/Ki = 32
  parameter int unsigned KP_TRK    = 128,  // tracking: 1/8 unit = 0.45 ps a cycle at 6 GHz
  parameter int unsigned KI_TRK    = 4,    // tracking: 4 LSB; zero near 1.2 MHz (Kp/Ki = 32)
  parameter int unsigned SLEW_KP_SH = 2,   // slew gear: Kp x4 = sqrt(32): Kp/sqrt(Ki) near tracking
  parameter int unsigned SLEW_KI_SH = 5,   // slew gear: Ki x32: 1.4 x the 5 us supply slope (R6)
  parameter int unsigned KICK      = 4096, // slip kick in acquisition: 4 units
  parameter int unsigned DW        = 6     // fraction bits the delta-sigma dithers
) (
  input  logic         clk_i,    // ref: the 250 MHz reference
  input  logic         rst_ni,   // ref: reset, released synchronously to clk_i
  input  logic         load_i,   // ref: 1 = load I from init_i, clear the dither, hold
  input  logic [7:0]   init_i,   // ref: trimmed fine code 0..128, loaded while load_i
  input  logic [1:0]   gear_i,   // ref: 0 acquisition, 1 settle, 2 tracking, 3 slew
  input  logic [1:0]   pull_i,   // ref: acquisition's phase pull-in: Kp x 2^pull, Ki = 0
  input  logic         e_i,      // ref: early, already through the loop's one flop
  input  logic         kick_i,   // ref: a cycle slip seen in acquisition (one cycle)
  input  logic         kick_up_i,// ref: 1 = fb fast: the kick raises the code
  input  logic         set_i,    // ref: a gear down-shift: I restarts from set_val_i
  input  logic [16:0]  set_val_i,// ref: the mean of I over the passed settle window
  output logic [16:0]  integ_o,  // ref: integrator I, 7.10 unsigned
  output logic [7:0]   code_o,   // ref: delta-sigma output 0..128, binary
  output logic [127:0] fine_o    // ref: thermometer of code_o, registered (glitch-free)
);
  localparam int unsigned FW     = 10;              // integrator fraction bits
  localparam int          IMAX   = (1 << 17) - 1;   // 128 - 2^-10 units
  localparam int          VMAX   = 128 << FW;       // 128.0 units

  localparam logic [1:0] GearAcq = 2'd0, GearSet = 2'd1, GearTrk = 2'd2;  // 3: slew

  logic [16:0]   integ_q, integ_d;
  logic [DW-1:0] acc_q, acc_d;
  logic [7:0]    code_q, code_d;
  logic [127:0]  fine_q, fine_d;

  // Gains of the present gear (integrator LSBs); 32-bit signed arithmetic below holds
  // the widest sum (17-bit I + 17-bit gain + 13-bit kick) with room to spare.
  int kp, ki;
  always_comb begin
    unique case (gear_i)
      GearAcq:  begin kp = int'(KP_ACQ << pull_i);  ki = (pull_i != 2'd0) ? 0 : int'(KI_ACQ); end
      GearSet:  begin kp = int'(KP_SET);            ki = int'(KI_SET);            end
      GearTrk:  begin kp = int'(KP_TRK);            ki = int'(KI_TRK);            end
      default:  begin kp = int'(KP_TRK << SLEW_KP_SH); ki = int'(KI_TRK << SLEW_KI_SH); end
    endcase
  end

  int isum, vsum, vint;
  logic [7:0]  vhi;       // floor(v), 0..128
  logic [DW:0] accsum;    // dither accumulator plus carry
  logic [8:0]  csum;      // floor(v) + carry, 0..129 before the final saturation

  always_comb begin
    // Integrator: I + Ki*e (+ kick), saturated to 0..IMAX (never wraps).
    isum = int'(integ_q) + (e_i ? ki : -ki);
    if (kick_i) isum = isum + (kick_up_i ? int'(KICK) : -int'(KICK));
    if (set_i)            isum = int'(set_val_i);
    if (isum < 0)         integ_d = '0;
    else if (isum > IMAX) integ_d = 17'(IMAX);
    else                  integ_d = 17'(isum);

    // Proportional path on the new I, saturated to 0..128.0.
    vsum = int'(integ_d) + (e_i ? kp : -kp);
    if (vsum < 0)         vint = 0;
    else if (vsum > VMAX) vint = VMAX;
    else                  vint = vsum;
    vhi  = 8'(vint >> FW);

    // First-order delta-sigma on the top DW fraction bits; the carry adds one unit.
    accsum = {1'b0, acc_q} + {1'b0, DW'(vint >> (FW - DW))};
    acc_d  = accsum[DW-1:0];
    csum   = {1'b0, vhi} + {8'd0, accsum[DW]};
    code_d = (csum > 9'd128) ? 8'd128 : csum[7:0];

    if (load_i) begin
      integ_d = (init_i >= 8'd128) ? 17'(IMAX) : {init_i[6:0], 10'd0};
      acc_d   = '0;
      code_d  = (init_i > 8'd128) ? 8'd128 : init_i;
    end

    for (int j = 0; j < 128; j++) fine_d[j] = (code_d > 8'(j));
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_q <= '0;
      acc_q   <= '0;
      code_q  <= '0;
      fine_q  <= '0;
    end else begin
      integ_q <= integ_d;
      acc_q   <= acc_d;
      code_q  <= code_d;
      fine_q  <= fine_d;
    end
  end

  assign integ_o = integ_q;
  assign code_o  = code_q;
  assign fine_o  = fine_q;
endmodule
