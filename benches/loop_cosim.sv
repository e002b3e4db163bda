// Lartic loop and monitor logic for d_cosim
`timescale 1ps/1ps
module lartic_loop_mon_cosim (
  input  logic [31:0]    din,        // mixed: lartic_cosim's map
  input  logic [4:0]     din_mon,    // mixed: [3:0] ripple4 q (async), [4] monitor forced on (ref)
  output logic [175:144] dout5,      // ref: lartic_cosim's dout[175:144]
  output logic [143:112] dout4,      // ref: lartic_cosim's dout[143:112]
  output logic [111:80]  dout3,      // ref: lartic_cosim's dout[111:80]
  output logic [79:48]   dout2,      // ref: lartic_cosim's dout[79:48]
  output logic [47:16]   dout1,      // ref: lartic_cosim's dout[47:16]
  output logic [15:0]    dout0,      // ref: lartic_cosim's dout[15:0]
  output logic [20:0]    dout_mon    // ref: {count, flag, mon_done, done, clr, en}
);
  localparam logic [15:0] Window = 16'd32;   // W N / 2 = 16 N counts in lock
  localparam logic [15:0] Thresh = 16'd2;

  logic [15:0] count;
  logic        en, clr, done, mon_done, mon_flag, on;

  lartic_cosim u_loop (
    .din   (din),
    .dout5 (dout5),
    .dout4 (dout4),
    .dout3 (dout3),
    .dout2 (dout2),
    .dout1 (dout1),
    .dout0 (dout0)
  );

  // Run windows in lock, or forced on, as lartic_ctrl does; drop one when neither holds
  assign on = u_loop.lock || din_mon[4];
  lartic_mon u_mon (
    .clk_i        (din[0]),
    .rst_ni       (din[3]),
    .mon_q_i      (din_mon[3:0]),
    .mon_en_o     (en),
    .mon_clr_o    (clr),
    .req_i        (1'b0),
    .req_window_i (9'd0),
    .done_o       (done),
    .count_o      (count),
    .run_i        (on),
    .abort_i      (!on),
    .ratio_i      (din[22:18]),
    .window_i     (Window),
    .thresh_i     (Thresh),
    .mon_done_o   (mon_done),
    .mon_flag_o   (mon_flag)
  );

  assign dout_mon = {count, mon_flag, mon_done, done, clr, en};
endmodule
