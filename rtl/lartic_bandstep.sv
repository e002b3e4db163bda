// Lartic band step measurement
`timescale 1ps/1ps
module lartic_bandstep #(
  parameter int unsigned BAND_LOW     = 16,   // about N = 24's band at the slowest tap
  parameter int unsigned BAND_SPAN    = 32,   // about the bands from N = 24 to N = 12; a power of 2
  parameter int unsigned WINDOW       = 256,  // ref cycles a count: 0.2 % of the fine span at band 16
  parameter int unsigned STEP_DEFAULT = 43    // no measurement: the 1/3-span bound (R2)
) (
  input  logic        clk_i,      // ref: the 250 MHz reference
  input  logic        rst_ni,     // ref: reset, released synchronously to clk_i
  input  logic        start_i,    // ref: pulse: measure the step
  input  logic        stop_i,     // ref: drop the measurement (sequencer off)
  output logic        busy_o,     // ref: measuring
  output logic [5:0]  band_o,     // ref: band under count
  output logic [7:0]  fine_o,     // ref: fine code under count, 0 or 128
  output logic        req_o,      // ref: level: a window wanted (lartic_mon)
  output logic [8:0]  window_o,   // ref: its length
  input  logic        done_i,     // ref: pulse: the window ends at this edge
  input  logic [15:0] count_i,    // ref: with done_i, the DCO/2 count
  output logic [10:0] step_o      // ref: band step, fine units, 7.4 fixed point
);
  typedef enum logic [2:0] {
    Idle    = 3'd0,
    CountA  = 3'd1,   // BAND_LOW, fine 0
    CountB  = 3'd2,   // BAND_LOW, fine 128
    CountC  = 3'd3,   // BAND_LOW + BAND_SPAN, fine 0
    MulX    = 3'd4,
    MulY    = 3'd5,
    Divide  = 3'd6
  } state_e;

  // The step in the period domain
  // A count c is W T_ref / (2 p): band and fine codes add period, so the step is the ratio
  // of two period differences, (1/c_c - 1/c_a) over BAND_SPAN bands and (1/c_b - 1/c_a) over
  // 128 units. Then 16 S = (2048 / BAND_SPAN) X / Y with X = (c_a - c_c) c_b, Y = c_c (c_a - c_b).
  localparam int unsigned SHIFT = 11 - $clog2(BAND_SPAN);   // log2(2048 / BAND_SPAN)

  state_e      state_q, state_d;
  logic [15:0] count_a_q, count_a_d, count_b_q, count_b_d, count_c_q, count_c_d;
  logic [31:0] product_q, product_d;     // the running product
  logic [31:0] addend_q, addend_d;       // the multiplicand, shifted a bit a cycle
  logic [15:0] factor_q, factor_d;       // the multiplier, shifted out a bit a cycle
  logic [31:0] x_q, x_d;
  logic [42:0] rem_q, rem_d;             // X << SHIFT, less the quotient's multiples of Y
  logic [10:0] quot_q, quot_d;
  logic [4:0]  bit_q, bit_d;
  logic [10:0] step_q, step_d;
  logic        sane;                     // the three counts in the order the ring allows

  always_comb begin
    state_d   = state_q;
    count_a_d = count_a_q;  count_b_d = count_b_q;  count_c_d = count_c_q;
    product_d = product_q;  addend_d = addend_q;  factor_d = factor_q;  x_d = x_q;
    rem_d     = rem_q;  quot_d = quot_q;  bit_d = bit_q;  step_d = step_q;
    sane = count_a_q > count_b_q && count_a_q > count_c_q && count_c_q != 16'd0;

    unique case (state_q)
      Idle: ;
      CountA: if (done_i) begin count_a_d = count_i; state_d = CountB; end
      CountB: if (done_i) begin count_b_d = count_i; state_d = CountC; end
      CountC: if (done_i) begin
        // Start X: (c_a - c_c) c_b
        count_c_d = count_i;
        state_d   = MulX;
        product_d = '0;
        addend_d  = 32'(count_a_q - count_i);
        factor_d  = count_b_q;
        bit_d     = 5'd16;
      end
      MulX, MulY: begin
        // Add the multiplicand for each set bit of the multiplier, a bit a cycle
        if (factor_q[0]) product_d = product_q + addend_q;
        addend_d = addend_q << 1;
        factor_d = factor_q >> 1;
        bit_d    = bit_q - 5'd1;
        if (bit_q == 5'd1) begin
          if (state_q == MulX) begin
            // Start Y: c_c (c_a - c_b)
            x_d       = product_d;
            state_d   = MulY;
            product_d = '0;
            addend_d  = 32'(count_c_q);
            factor_d  = count_a_q - count_b_q;
            bit_d     = 5'd16;
          end else begin
            state_d = Divide;
            rem_d   = 43'(x_q) << SHIFT;
            quot_d  = '0;
            bit_d   = 5'd11;
          end
        end
      end
      Divide: begin
        // Restoring division, a quotient bit a cycle from bit 10 down
        if (bit_q == 5'd11) begin
          if (product_q == 32'd0 || !sane || rem_q >= (43'(product_q) << 11)) begin
            step_d  = 11'(STEP_DEFAULT << 4);
            state_d = Idle;
          end
          bit_d = 5'd10;
        end else begin
          if (rem_q >= (43'(product_q) << bit_q)) begin
            rem_d  = rem_q - (43'(product_q) << bit_q);
            quot_d = quot_q | (11'd1 << bit_q);
          end
          bit_d = bit_q - 5'd1;
          if (bit_q == 5'd0) begin
            step_d  = (quot_d < 11'd16) ? 11'(STEP_DEFAULT << 4) : quot_d;
            state_d = Idle;
          end
        end
      end
      default: state_d = Idle;
    endcase

    if (stop_i) state_d = Idle;
    if (start_i) state_d = CountA;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= Idle;
      count_a_q <= '0;  count_b_q <= '0;  count_c_q <= '0;
      product_q <= '0;  addend_q <= '0;  factor_q <= '0;  x_q <= '0;
      rem_q     <= '0;  quot_q <= '0;  bit_q <= '0;
      step_q    <= 11'(STEP_DEFAULT << 4);
    end else begin
      state_q   <= state_d;
      count_a_q <= count_a_d;  count_b_q <= count_b_d;  count_c_q <= count_c_d;
      product_q <= product_d;  addend_q <= addend_d;  factor_q <= factor_d;  x_q <= x_d;
      rem_q     <= rem_d;  quot_q <= quot_d;  bit_q <= bit_d;
      step_q    <= step_d;
    end
  end

  assign busy_o   = state_q != Idle;
  assign band_o   = (state_q == CountC) ? 6'(BAND_LOW + BAND_SPAN) : 6'(BAND_LOW);
  assign fine_o   = (state_q == CountB) ? 8'd128 : 8'd0;
  assign req_o    = (state_q == CountA || state_q == CountB || state_q == CountC) && !done_i;
  assign window_o = 9'(WINDOW);
  assign step_o   = step_q;
endmodule
