// Lartic loop filter
`timescale 1ps/1ps
module lartic_lf #(
  parameter int unsigned KP_ACQ0    = 32768, // acquisition, upper step: 32 units, above 26 left
  parameter int unsigned KI_ACQ0    = 2048,  // 2 units a cycle, Kp/Ki = 16
  parameter int unsigned KP_ACQ     = 8192,  // acquisition, lower step: 8 units
  parameter int unsigned KI_ACQ     = 256,   // 1/4 unit, Kp/Ki = 32
  parameter int unsigned KP_SET0    = 2048,  // settle, upper step: 2 units
  parameter int unsigned KI_SET0    = 64,    // 1/16 unit, Kp/Ki = 32
  parameter int unsigned KP_SET     = 512,   // settle, lower step: 1/2 unit
  parameter int unsigned KI_SET     = 16,    // 1/64 unit, Kp/Ki = 32
  parameter int unsigned SLEW_KP_SH = 2,     // slew gear: Kp x4, 1/2 unit, short of 500 ppm (D1)
  parameter int unsigned SLEW_KI_SH = 5,     // slew gear, second step: Ki x32, 1.4 x the supply slope (R6)
  parameter int unsigned KICK       = 4096,  // slip kick in acquisition: 4 units
  parameter int unsigned HOP_RUN    = 8,     // cycles I stays beyond an eighth before a band hop
  parameter int unsigned DW         = 6      // fraction bits the delta-sigma dithers
) (
  input  logic         clk_i,       // ref: the 250 MHz reference
  input  logic         rst_ni,      // ref: reset, released synchronously to clk_i
  input  logic         load_i,      // ref: load I and the code, clear the dither
  input  logic [7:0]   init_i,      // ref: trimmed fine code 0..128, loaded while load_i
  input  logic [5:0]   init_frac_i, // ref: fraction of the loaded I, 1/64 unit
  input  logic [1:0]   gear_i,      // ref: 0 acquisition, 1 settle, 2 tracking, 3 slew
  input  logic [16:0]  kp_trk_i,    // ref: tracking Kp, integrator LSBs
  input  logic [16:0]  ki_trk_i,    // ref: tracking Ki, integrator LSBs
  input  logic         level_i,     // ref: step within a gear: acquisition, settle 0 upper,
                                    //   1 lower; slew 0 Kp raised, 1 Kp and Ki raised
  input  logic [1:0]   boost_i,     // ref: doublings of the slew gear's Ki on a long run
  input  logic         e_i,         // ref: early through the loop's one flop, 1 = DCO fast
  input  logic         kick_i,      // ref: a cycle slip seen in acquisition, one cycle
  input  logic         kick_up_i,   // ref: 1 = fb fast, the kick raises the code
  input  logic         set_i,       // ref: a gear down-shift, I restarts from set_val_i
  input  logic [16:0]  set_val_i,   // ref: the value I restarts from
  input  logic         hop_en_i,    // ref: band hops allowed
  input  logic         band_min_i,  // ref: band is 0, no hop down
  input  logic         band_max_i,  // ref: band is 63, no hop up
  input  logic [6:0]   step_i,      // ref: measured band step, fine units
  output logic         hop_up_o,    // ref: one-cycle pulse: band + 1 with this edge
  output logic         hop_down_o,  // ref: one-cycle pulse: band - 1 with this edge
  output logic [16:0]  integ_o,     // ref: integrator I, 7.10 unsigned
  output logic [7:0]   code_o,      // ref: delta-sigma output 0..128, binary
  output logic [127:0] fine_o       // ref: thermometer of code_o, registered
);
  localparam int unsigned FW     = 10;              // integrator fraction bits
  localparam int          IMAX   = (1 << 17) - 1;   // 128 - 2^-10 units
  localparam int          VMAX   = 128 << FW;       // 128.0 units
  localparam int          HOP_HI = 112 << FW;       // 7/8 of I's range
  localparam int          HOP_LO = 16 << FW;        // 1/8 of I's range

  localparam logic [1:0] GearAcq = 2'd0, GearSet = 2'd1, GearTrk = 2'd2;  // 3: slew

  logic [16:0]   integ_q, integ_d;
  logic [DW-1:0] acc_q, acc_d;
  logic [7:0]    code_q, code_d;
  logic [127:0]  fine_q, fine_d;

  // Take the present step's gains
  // 32-bit signed sums hold 17-bit I + 19-bit gain + 13-bit kick with room to spare.
  int kp, ki;
  always_comb begin
    unique case (gear_i)
      GearAcq:  begin kp = int'(level_i ? KP_ACQ : KP_ACQ0); ki = int'(level_i ? KI_ACQ : KI_ACQ0); end
      GearSet:  begin kp = int'(level_i ? KP_SET : KP_SET0); ki = int'(level_i ? KI_SET : KI_SET0); end
      GearTrk:  begin kp = int'(kp_trk_i);          ki = int'(ki_trk_i);          end
      default:  begin
        kp = int'(kp_trk_i) << SLEW_KP_SH;
        ki = level_i ? int'(ki_trk_i) << SLEW_KI_SH : int'(ki_trk_i);
      end
    endcase

    // Raise the slew gear's Ki on a long run: a supply step moves f faster than it
    if (gear_i == 2'd3 && level_i) ki = ki << boost_i;
  end

  // Hop a band when I stays near an end
  // A higher band is a slower DCO: the same frequency then needs a code lower by the step.
  logic [3:0] beyond_q, beyond_d;
  logic       high, low;
  always_comb begin
    high       = int'(integ_q) > HOP_HI;
    low        = int'(integ_q) < HOP_LO;
    beyond_d   = ((high || low) && beyond_q != 4'(HOP_RUN)) ? beyond_q + 4'd1 : 4'd0;
    hop_up_o   = hop_en_i && !load_i && high && !band_max_i && beyond_q == 4'(HOP_RUN);
    hop_down_o = hop_en_i && !load_i && low && !band_min_i && beyond_q == 4'(HOP_RUN);
    if (load_i || !hop_en_i) beyond_d = 4'd0;
  end

  int integ_sum, prop_sum, prop;
  logic [7:0]  prop_int;      // floor(v), 0..128
  logic [DW:0] dither_sum;    // dither accumulator plus carry
  logic [8:0]  code_sum;      // floor(v) + carry, 0..129 before saturation

  always_comb begin
    // Integrate, saturating
    integ_sum = int'(integ_q) + (e_i ? ki : -ki);
    if (kick_i) integ_sum = integ_sum + (kick_up_i ? int'(KICK) : -int'(KICK));
    if (hop_up_o)   integ_sum = integ_sum - (int'(step_i) << FW);
    if (hop_down_o) integ_sum = integ_sum + (int'(step_i) << FW);
    if (set_i)                 integ_sum = int'(set_val_i);
    if (integ_sum < 0)         integ_d = '0;
    else if (integ_sum > IMAX) integ_d = 17'(IMAX);
    else                       integ_d = 17'(integ_sum);

    // Add the proportional path, saturating
    prop_sum = int'(integ_d) + (e_i ? kp : -kp);
    if (prop_sum < 0)         prop = 0;
    else if (prop_sum > VMAX) prop = VMAX;
    else                      prop = prop_sum;
    prop_int = 8'(prop >> FW);

    // Dither the top DW fraction bits
    dither_sum = {1'b0, acc_q} + {1'b0, DW'(prop >> (FW - DW))};
    acc_d      = dither_sum[DW-1:0];
    code_sum   = {1'b0, prop_int} + {8'd0, dither_sum[DW]};
    code_d     = (code_sum > 9'd128) ? 8'd128 : code_sum[7:0];

    // Load the trimmed code
    // I takes the fraction, the code only its integer
    if (load_i) begin
      integ_d = (init_i >= 8'd128) ? 17'(IMAX) : {init_i[6:0], init_frac_i, 4'd0};
      acc_d   = '0;
      code_d  = (init_i > 8'd128) ? 8'd128 : init_i;
    end

    for (int j = 0; j < 128; j++) fine_d[j] = (code_d > 8'(j));
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_q  <= '0;
      beyond_q <= 4'd0;
      acc_q    <= '0;
      code_q   <= '0;
      fine_q   <= '0;
    end else begin
      integ_q  <= integ_d;
      beyond_q <= beyond_d;
      acc_q    <= acc_d;
      code_q   <= code_d;
      fine_q   <= fine_d;
    end
  end

  assign integ_o = integ_q;
  assign code_o  = code_q;
  assign fine_o  = fine_q;
endmodule
