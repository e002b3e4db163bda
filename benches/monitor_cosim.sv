// Lartic monitor for d_cosim
`timescale 1ps/1ps
module lartic_mon_cosim (
  input  logic [31:0] din,   // mixed: map below
  output logic [31:0] dout   // ref: map below
);
  logic [15:0] count;
  logic        en, clr, done, mon_done, mon_flag;

  // Map din
  lartic_mon u_mon (
    .clk_i        (din[0]),
    .rst_ni       (din[1]),
    .mon_q_i      (din[5:2]),    // async: ripple4 q[3:0], read only while stopped
    .mon_en_o     (en),
    .mon_clr_o    (clr),
    .req_i        (din[7]),
    .req_window_i ({2'b00, din[30:24]}),
    .done_o       (done),
    .count_o      (count),
    .run_i        (din[6]),
    .abort_i      (din[31]),
    .ratio_i      (din[12:8]),
    .window_i     (16'(din[19:13])),
    .thresh_i     (16'(din[23:20])),
    .mon_done_o   (mon_done),
    .mon_flag_o   (mon_flag)
  );

  // Map dout
  assign dout = {11'd0, count, mon_flag, mon_done, done, clr, en};
endmodule
