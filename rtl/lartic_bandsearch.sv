// Lartic band search
`timescale 1ps/1ps
module lartic_bandsearch (
  input  logic        clk_i,          // ref: the 250 MHz reference
  input  logic        rst_ni,         // ref: reset, released synchronously to clk_i
  input  logic        start_i,        // ref: pulse: search all seven ratios
  input  logic        stop_i,         // ref: drop the search (sequencer off)
  output logic        busy_o,         // ref: searching
  output logic        finish_o,       // ref: pulse: the cycle after the last ratio is written
  output logic [5:0]  band_o,         // ref: band under test
  output logic [7:0]  fine_o,         // ref: fine code under test
  output logic        req_o,          // ref: level: a window wanted (lartic_mon)
  output logic [6:0]  req_window_o,   // ref: its length
  input  logic        done_i,         // ref: pulse: the window ends at this edge
  input  logic [15:0] count_i,        // ref: with done_i, the DCO/2 count
  input  logic [10:0] step_i,         // ref: band step measured at power-up, 7.4 fixed point
  output logic        write_o,        // ref: pulse: one ratio's result
  output logic [2:0]  index_o,        // ref: its ratio, (N - 12)/2
  output logic [5:0]  result_band_o,  // ref: band nearest the target at fine 64
  output logic [7:0]  result_fine_o,  // ref: fine start interpolated from its count
  output logic        result_found_o, // ref: the target is within the band's fine span
  output logic [6:0]  result_step_o   // ref: band step, whole fine units
);
  typedef enum logic [2:0] {
    Idle     = 3'd0,
    Trial    = 3'd1,   // binary search at fine 64, 64 cycles a band
    Extra    = 3'd2,   // band 0 at fine 64 when no trial reached the target
    Gain     = 3'd3,   // fine gain: the chosen band at an end of the fine span, 32 cycles
    DivFine  = 3'd4,
    Write    = 3'd5
  } state_e;

  localparam logic [6:0] Long = 7'd64, Short = 7'd32;

  state_e      state_q, state_d;
  logic [2:0]  index_q, index_d;
  logic [5:0]  band_q, band_d, found_band_q, found_band_d;  // trial band; best band so far
  logic [7:0]  fine_q, fine_d;
  logic [5:0]  bit_q, bit_d;                                // trial bit, one-hot
  logic [15:0] count_a_q, count_a_d;   // count of the band reached (fast enough), fine 64
  logic [15:0] count_b_q, count_b_d;   // count of the last trial too slow: the band after
  logic        has_a_q, has_a_d, has_b_q, has_b_d;
  logic [5:0]  chosen_q, chosen_d;     // band kept
  logic [15:0] count_c_q, count_c_d;   // count of the kept band at fine 64
  logic [16:0] gain_q, gain_d;         // counts per 64 fine units, 64-cycle scale
  logic [21:0] rem_q, rem_d;           // divider remainder
  logic [7:0]  quot_q, quot_d;         // divider quotient
  logic [3:0]  div_bit_q, div_bit_d;
  logic [7:0]  result_fine_q, result_fine_d;
  logic        result_found_q, result_found_d;
  logic        write_d, finish_d, finish_q;

  logic [15:0] target;                  // 64 N/2 counts at the present ratio
  logic        reached;                 // count_i at or above the target
  logic [15:0] pick_a, pick_b;          // pair offered to the choice
  logic        pick_has_b;
  logic [5:0]  pick_band;
  logic [15:0] pick_count;
  logic        pick_fast;
  logic [16:0] gain_now;
  logic [21:0] numer;

  always_comb begin
    target  = (16'({index_q, 1'b0}) + 16'd12) << 5;
    reached = count_i >= target;
    gain_now = '0;
    numer    = '0;

    state_d = state_q;  index_d = index_q;  band_d = band_q;  found_band_d = found_band_q;
    fine_d = fine_q;  bit_d = bit_q;  count_a_d = count_a_q;  count_b_d = count_b_q;
    has_a_d = has_a_q;  has_b_d = has_b_q;  chosen_d = chosen_q;  count_c_d = count_c_q;
    gain_d = gain_q;  rem_d = rem_q;  quot_d = quot_q;  div_bit_d = div_bit_q;
    result_fine_d = result_fine_q;  result_found_d = result_found_q;
    write_d = 1'b0;  finish_d = 1'b0;

    // Take a trial's count
    if (done_i && state_q == Trial) begin
      if (reached) begin
        found_band_d = band_q;
        count_a_d    = count_i;
        has_a_d      = 1'b1;
      end else begin
        count_b_d = count_i;
        has_b_d   = 1'b1;
      end
    end
    if (done_i && state_q == Extra) begin
      found_band_d = 6'd0;
      count_a_d    = count_i;
      has_a_d      = 1'b1;
    end

    // Choose the band nearer the target at fine 64
    // The reached band runs at or above the target, the one after it below.
    pick_a     = count_a_d;
    pick_b     = count_b_d;
    pick_has_b = has_b_d && found_band_d != 6'd63;
    if (pick_has_b && (int'(target) - int'(pick_b)) < (int'(pick_a) - int'(target))) begin
      pick_band  = found_band_d + 6'd1;
      pick_count = pick_b;
    end else begin
      pick_band  = found_band_d;
      pick_count = pick_a;
    end
    pick_fast = pick_count >= target;

    unique case (state_q)
      Idle: ;
      Trial: if (done_i) begin
        if (bit_q != 6'd1) begin
          bit_d  = bit_q >> 1;
          band_d = (reached ? band_q : band_q & ~bit_q) | (bit_q >> 1);
        end else if (!has_a_d) begin
          state_d = Extra;
          band_d  = 6'd0;
        end else begin
          state_d  = Gain;
          chosen_d = pick_band;
          band_d   = pick_band;
          count_c_d = pick_count;
          fine_d   = pick_fast ? 8'd128 : 8'd0;
        end
      end
      Extra: if (done_i) begin
        state_d   = Gain;
        chosen_d  = pick_band;
        band_d    = pick_band;
        count_c_d = pick_count;
        fine_d    = pick_fast ? 8'd128 : 8'd0;
      end
      Gain: if (done_i) begin
        // Scale the 32-cycle count to 64 cycles
        gain_now = (count_c_q >= target) ? 17'(count_c_q) - 17'({count_i, 1'b0})
                                         : 17'({count_i, 1'b0}) - 17'(count_c_q);
        gain_d   = gain_now;
        numer    = (count_c_q >= target) ? 22'(count_c_q - target) << 6
                                         : 22'(target - count_c_q) << 6;
        rem_d     = numer;
        quot_d    = 8'd0;
        div_bit_d = 4'd8;
        state_d   = DivFine;
      end
      DivFine: begin
        // Divide 64 x (count difference) by the gain, one quotient bit a cycle
        if (gain_q[16] || gain_q == 17'd0) begin
          quot_d    = 8'd255;
          div_bit_d = 4'd0;
        end else if (div_bit_q == 4'd8) begin
          if (32'(rem_q) >= (32'(gain_q) << 8)) begin
            quot_d    = 8'd255;
            div_bit_d = 4'd0;
          end else begin
            div_bit_d = 4'd7;
          end
        end else if (div_bit_q != 4'd0) begin
          if (32'(rem_q) >= (32'(gain_q) << (div_bit_q - 4'd1))) begin
            rem_d  = 22'(32'(rem_q) - (32'(gain_q) << (div_bit_q - 4'd1)));
            quot_d = quot_q | (8'd1 << (div_bit_q - 4'd1));
          end
          div_bit_d = div_bit_q - 4'd1;
        end
        if (div_bit_q == 4'd0) begin
          // Offset the fine start from 64 by the quotient
          if (count_c_q >= target) begin
            result_fine_d  = (quot_q > 8'd64) ? 8'd128 : 8'd64 + quot_q;
            result_found_d = quot_q <= 8'd64;
          end else begin
            result_fine_d  = (quot_q > 8'd64) ? 8'd0 : 8'd64 - quot_q;
            result_found_d = quot_q <= 8'd64;
          end
          if (gain_q[16] || gain_q == 17'd0) result_found_d = 1'b0;
          state_d = Write;
        end
      end
      default: begin
        // Write the ratio's result, then start the next ratio
        write_d = 1'b1;
        if (index_q == 3'd6) begin
          state_d  = Idle;
          finish_d = 1'b1;
        end else begin
          index_d = index_q + 3'd1;
          state_d = Trial;
        end
        band_d = 6'd32;  fine_d = 8'd64;  bit_d = 6'd32;
        has_a_d = 1'b0;  has_b_d = 1'b0;  found_band_d = 6'd0;
      end
    endcase

    if (stop_i) begin
      state_d  = Idle;
      write_d  = 1'b0;
      finish_d = 1'b0;
    end
    if (start_i) begin
      state_d = Trial;  index_d = 3'd0;
      band_d = 6'd32;  fine_d = 8'd64;  bit_d = 6'd32;
      has_a_d = 1'b0;  has_b_d = 1'b0;  found_band_d = 6'd0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= Idle;  index_q <= 3'd0;  band_q <= 6'd0;  found_band_q <= 6'd0;
      fine_q <= 8'd0;  bit_q <= 6'd32;  count_a_q <= 16'd0;  count_b_q <= 16'd0;
      has_a_q <= 1'b0;  has_b_q <= 1'b0;  chosen_q <= 6'd0;  count_c_q <= 16'd0;
      gain_q <= 17'd0;  rem_q <= 22'd0;  quot_q <= 8'd0;  div_bit_q <= 4'd0;
      result_fine_q <= 8'd64;  result_found_q <= 1'b0;  finish_q <= 1'b0;
    end else begin
      state_q <= state_d;  index_q <= index_d;  band_q <= band_d;
      found_band_q <= found_band_d;  fine_q <= fine_d;  bit_q <= bit_d;
      count_a_q <= count_a_d;  count_b_q <= count_b_d;  has_a_q <= has_a_d;
      has_b_q <= has_b_d;  chosen_q <= chosen_d;  count_c_q <= count_c_d;
      gain_q <= gain_d;  rem_q <= rem_d;  quot_q <= quot_d;  div_bit_q <= div_bit_d;
      result_fine_q <= result_fine_d;  result_found_q <= result_found_d;
      finish_q <= finish_d;
    end
  end

  assign busy_o         = state_q != Idle;
  assign finish_o       = finish_q;
  assign band_o         = band_q;
  assign fine_o         = fine_q;
  assign req_o          = state_q == Trial || state_q == Extra || (state_q == Gain && !done_i);
  assign req_window_o   = (state_d == Gain) ? Short : Long;
  assign write_o        = write_d;
  assign index_o        = index_q;
  assign result_band_o  = chosen_q;
  assign result_fine_o  = result_fine_q;
  assign result_found_o = result_found_q;
  // Round the step to a whole unit: every ratio takes the one measured step
  assign result_step_o  = (step_i >= 11'd2040) ? 7'd127 : 7'((step_i + 11'd8) >> 4);
endmodule
