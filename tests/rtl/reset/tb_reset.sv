// Lartic control logic reset test
`timescale 1ns/1ps
module tb_reset;
  logic         ref_clk = 1'b0;
  logic         rst_n = 1'b0;
  logic [3:0]   addr = 4'd0;
  logic [15:0]  wdata = 16'd0;
  logic         we = 1'b0, re = 1'b0, early = 1'b0, fb = 1'b0;
  logic [3:0]   mon_q = 4'd0;
  logic [15:0]  rdata;
  logic         mon_en, mon_clr, reg_en, byp, div_rst, lock;
  logic [2:0]   vtrim;
  logic [1:0]   gear;
  logic [5:0]   band;
  logic [127:0] fine;
  logic [3:0]   m;
  logic [7:0]   code;

  lartic_ctrl u_ctrl (
    .ref_i (ref_clk), .rst_ni (rst_n), .addr_i (addr), .wdata_i (wdata), .we_i (we),
    .re_i (re), .rdata_o (rdata), .early_i (early), .fb_i (fb), .mon_q_i (mon_q),
    .mon_en_o (mon_en), .mon_clr_o (mon_clr), .reg_en_o (reg_en), .byp_o (byp),
    .vtrim_o (vtrim), .band_o (band), .fine_o (fine), .m_o (m), .div_rst_o (div_rst),
    .lock_o (lock), .gear_o (gear), .code_o (code)
  );

  always #2 ref_clk = ~ref_clk;

  // Count unknown bits of one output
  int unknown = 0;
  task automatic judge(input string name, input logic [127:0] value, input int width);
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
        unknown++;
        $display("unknown: %s[%0d] = %b", name, i, value[i]);
      end
  endtask

  // Hold reset, then judge every output a few cycles after it
  initial begin
    $display("reset test: rst_ni low for 5 cycles");
    repeat (5) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    $display("reset test: rst_ni released; judging the outputs 4 cycles later");
    repeat (4) @(posedge ref_clk);
    #1;
    judge("rdata_o", 128'(rdata), 16);
    judge("mon_en_o", 128'(mon_en), 1);
    judge("mon_clr_o", 128'(mon_clr), 1);
    judge("reg_en_o", 128'(reg_en), 1);
    judge("byp_o", 128'(byp), 1);
    judge("vtrim_o", 128'(vtrim), 3);
    judge("band_o", 128'(band), 6);
    judge("fine_o", fine, 128);
    judge("m_o", 128'(m), 4);
    judge("div_rst_o", 128'(div_rst), 1);
    judge("lock_o", 128'(lock), 1);
    judge("gear_o", 128'(gear), 2);
    judge("code_o", 128'(code), 8);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end
endmodule
