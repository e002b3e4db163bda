// lartic_cosim: the loop logic as ngspice's d_cosim sees it (Icarus, simulation="ivlng").
// Both the behavioural model deck and the transistor loop use this map.
//
// din  [0] ref (the logic's clock)  [1] early (async)  [2] fb (async)  [3] rst_n (async)
//      [9:4] band_init  [17:10] fine_init (0..128)  [22:18] ratio N (12..24)  [23] 0
// dout [127:0] fine thermometer  [133:128] band  [137:134] m = N/2  [138] div_rst
//      [139] lock  [141:140] gear  [142] loss of lock (sticky)  [150:143] code (0..128)
//      [167:151] integrator (7.10)  [168] slip (pulse)  [175:169] 0
//
// In the deck: d_cosim lists each vector MSB first, so the instance line reads
//   a1 [din23 .. din0] [dout175 .. dout0] model
// Icarus's shim (ivlng) moves at most 32 bits a port: a wider port hangs ngspice once a
// bit above 31 changes. dout is therefore cut into six ports of 32 bits or less, declared
// from the top down; d_cosim places ports one after another in declaration order, so the
// deck's 176 nodes, MSB first, are exactly dout[175:0] as one vector would be.
`timescale 1ps/1ps
module lartic_cosim (
  input  logic [23:0]    din,     // mixed: see the map above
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

  lartic_loop u_loop (
    .ref_i       (din[0]),
    .rst_ni      (din[3]),
    .early_i     (din[1]),
    .fb_i        (din[2]),
    .band_init_i (din[9:4]),
    .fine_init_i (din[17:10]),
    .ratio_i     (din[22:18]),
    .fine_o      (fine),
    .band_o      (band),
    .m_o         (m),
    .div_rst_o   (div_rst),
    .lock_o      (lock),
    .gear_o      (gear),
    .lol_o       (lol),
    .code_o      (code),
    .integ_o     (integ),
    .slip_o      (slip)
  );

  assign dout = {7'd0, slip, integ, code, lol, gear, lock, div_rst, m, band, fine};
  assign {dout5, dout4, dout3, dout2, dout1, dout0} = dout;

  logic unused;
  assign unused = din[23];
endmodule
