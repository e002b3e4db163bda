// Stand-in for lartic_ctrl
module lartic_ctrl (
  input  logic         ref_i,
  input  logic         rst_ni,
  input  logic [3:0]   addr_i,
  input  logic [15:0]  wdata_i,
  input  logic         we_i,
  input  logic         re_i,
  output logic [15:0]  rdata_o,
  input  logic         early_i,
  input  logic         fb_i,
  input  logic [3:0]   mon_q_i,
  output logic         mon_en_o,
  output logic         mon_clr_o,
  output logic         reg_en_o,
  output logic         byp_o,
  output logic [2:0]   vtrim_o,
  output logic [5:0]   band_o,
  output logic [127:0] fine_o,
  output logic [3:0]   m_o,
  output logic         div_rst_o,
  output logic         lock_o,
  output logic [1:0]   gear_o,
  output logic [7:0]   code_o
);
  // Count overflows of the ripple counter
  logic [11:0] overflows;
  always_ff @(negedge mon_q_i[3] or posedge mon_clr_o)
    if (mon_clr_o) overflows <= '0;
    else overflows <= overflows + 12'd1;

  // Set each output from its own address
  always_ff @(posedge ref_i or negedge rst_ni)
    if (!rst_ni) begin
      band_o <= '0; code_o <= '0; m_o <= 4'd12; div_rst_o <= 1'b1; mon_en_o <= 1'b0;
      mon_clr_o <= 1'b0; vtrim_o <= '0; byp_o <= 1'b1; rdata_o <= '0;
    end else begin
      mon_clr_o <= 1'b0;
      if (we_i)
        unique case (addr_i)
          4'd0: band_o    <= wdata_i[5:0];
          4'd1: code_o    <= wdata_i[7:0];
          4'd2: m_o       <= wdata_i[3:0];
          4'd3: div_rst_o <= wdata_i[0];
          4'd4: mon_en_o  <= wdata_i[0];
          4'd5: mon_clr_o <= 1'b1;
          4'd6: vtrim_o   <= wdata_i[2:0];
          4'd7: byp_o     <= wdata_i[0];
          default: ;
        endcase
      if (re_i) rdata_o <= {overflows, mon_q_i};
    end

  always_comb for (int i = 0; i < 128; i++) fine_o[i] = i < 32'(code_o);
  assign reg_en_o = 1'b1;
  assign lock_o   = 1'b0;
  assign gear_o   = 2'd0;

  logic unused;
  assign unused = ^{early_i, fb_i};
endmodule
