// Lartic loop logic for d_cosim
`timescale 1ps/1ps
module lartic_cosim (
  input  logic [31:0]    din,     // mixed: map below
  output logic [175:144] dout5,   // ref: dout[175:144]
  output logic [143:112] dout4,   // ref: dout[143:112]
  output logic [111:80]  dout3,   // ref: dout[111:80]
  output logic [79:48]   dout2,   // ref: dout[79:48]
  output logic [47:16]   dout1,   // ref: dout[47:16]
  output logic [15:0]    dout0    // ref: dout[15:0]
);
  logic [127:0] fine;
  logic [5:0]   band;
  logic [3:0]   m;
  logic         div_rst, lock, lol, slip;
  logic [1:0]   gear;
  logic [7:0]   code;
  logic [16:0]  integ;
  logic [175:0] dout;

  // Map din
  lartic_loop u_loop (
    .ref_i        (din[0]),
    .early_i      (din[1]),
    .fb_i         (din[2]),
    .rst_ni       (din[3]),
    .band_init_i  (din[9:4]),
    .fine_init_i  (din[17:10]),   // integer 0..128
    .ratio_i      (din[22:18]),
    .fine_frac_i  (din[28:23]),   // 1/64 unit
    .force_i      (din[29]),
    .force_gear_i (din[31:30]),
    .fine_o       (fine),
    .band_o       (band),
    .m_o          (m),
    .div_rst_o    (div_rst),
    .lock_o       (lock),
    .gear_o       (gear),
    .lol_o        (lol),
    .code_o       (code),
    .integ_o      (integ),
    .slip_o       (slip)
  );

  // Map dout
  // Icarus's shim moves at most 32 bits a port: a wider port hangs ngspice. The six
  // ports, declared from the top down, sit one after another as dout[175:0] in the deck.
  assign dout = {7'd0, slip, integ, code, lol, gear, lock, div_rst, m, band, fine};
  assign {dout5, dout4, dout3, dout2, dout1, dout0} = dout;
endmodule
