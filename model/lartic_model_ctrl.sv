// Lartic logic for the model loop
`timescale 1ps/1ps
module lartic_model_ctrl #(
  parameter string WRITES_FILE = "bus_writes.hex",
  parameter int    ENTRIES     = 256,
  // The model's regulator is ideal, with no reference filter to wait for: 16 cycles
  // stand for the sequencer's 10,000. The wait then lasts the band step's windows.
  parameter int    REG_WAIT    = 16
) (
  input  logic [7:0]   din,
  output logic [63:32] dout1,
  output logic [31:0]  dout0
);
  localparam logic [3:0] STATUS = 4'h9;
  localparam logic [3:0] RATIO  = 4'h1;
  localparam logic [3:0] CTRL   = 4'h0;

  // Bus master operations
  localparam logic [3:0] OP_END    = 4'd0;
  localparam logic [3:0] OP_WRITE  = 4'd1;
  localparam logic [3:0] OP_SEARCH = 4'd2;

  logic         ref_clock, rst_n, early, fb;
  logic [3:0]   mon_q;
  logic [15:0]  rdata;
  logic         mon_en, mon_clr, reg_en, bypass, div_rst, lock;
  logic [2:0]   vtrim;
  logic [1:0]   gear;
  logic [5:0]   band;
  logic [127:0] fine;
  logic [3:0]   m;
  logic [7:0]   code;

  assign {mon_q, rst_n, fb, early, ref_clock} = din;

  // Bus master state
  logic [47:0]  entries [ENTRIES];
  logic [7:0]   index_q;
  logic [23:0]  cycle_q;
  logic [3:0]   addr_q;
  logic [15:0]  wdata_q;
  logic         we_q, re_q, read_pending_q;
  logic [15:0]  status_q;
  logic         done_q;

  // Load the write list
  initial begin
    for (int k = 0; k < ENTRIES; k++) entries[k] = '0;
    $readmemh(WRITES_FILE, entries);
  end

  // Play the write list
  // An entry is {op[3:0], cycle[23:0], addr[3:0], data[15:0]}; cycle counts ref cycles
  // from reset or from the last search-done entry; the end entry raises done at its
  // cycle. Every idle cycle reads STATUS.
  always_ff @(posedge ref_clock or negedge rst_n) begin
    if (!rst_n) begin
      index_q        <= '0;
      cycle_q        <= '0;
      addr_q         <= STATUS;
      wdata_q        <= '0;
      we_q           <= 1'b0;
      re_q           <= 1'b0;
      read_pending_q <= 1'b0;
      status_q       <= '0;
      done_q         <= 1'b0;
    end else begin
      logic [47:0] entry;
      entry = entries[index_q];
      cycle_q        <= cycle_q + 24'd1;
      we_q           <= 1'b0;
      re_q           <= 1'b1;
      addr_q         <= STATUS;
      read_pending_q <= re_q && !we_q;
      if (read_pending_q) status_q <= rdata;

      case (entry[47:44])
        OP_WRITE: if (cycle_q == entry[43:20]) begin
          we_q    <= 1'b1;
          re_q    <= 1'b0;
          addr_q  <= entry[19:16];
          wdata_q <= entry[15:0];
          index_q <= index_q + 8'd1;
        end
        OP_SEARCH: if (status_q[2]) begin
          cycle_q <= '0;
          index_q <= index_q + 8'd1;
        end
        default: if (cycle_q >= entry[43:20]) done_q <= 1'b1;
      endcase
    end
  end

  lartic_ctrl #(.REG_WAIT(REG_WAIT)) u_ctrl (
    .ref_i     (ref_clock),
    .rst_ni    (rst_n),
    .addr_i    (addr_q),
    .wdata_i   (wdata_q),
    .we_i      (we_q),
    .re_i      (re_q),
    .rdata_o   (rdata),
    .early_i   (early),
    .fb_i      (fb),
    .mon_q_i   (mon_q),
    .mon_en_o  (mon_en),
    .mon_clr_o (mon_clr),
    .reg_en_o  (reg_en),
    .byp_o     (bypass),
    .vtrim_o   (vtrim),
    .band_o    (band),
    .fine_o    (fine),
    .m_o       (m),
    .div_rst_o (div_rst),
    .lock_o    (lock),
    .gear_o    (gear),
    .code_o    (code)
  );

  // Map dout
  // Icarus's shim moves at most 32 bits a port; the deck lists dout1 then dout0.
  assign dout0 = {3'd0, mon_clr, mon_en, bypass, reg_en, vtrim, gear, lock, div_rst, m,
                  code, band};
  assign dout1 = {5'd0, done_q, we_q && addr_q == CTRL, we_q && addr_q == RATIO, index_q,
                  status_q};
endmodule
