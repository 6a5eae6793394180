// embrix_logic as one input and one output vector for ngspice d_cosim.
// d_cosim maps the first node of a port list to the top bit of the vector. A deck lists:
//   in  [clk rst_n div128 fll_active fll_far win_lo win_hi reg_write
//        reg_addr2 reg_addr1 reg_addr0 reg_wdata7 ... reg_wdata0]              in[18:0]
//   out [code5 ... code0 track3 ... track0 bias_en loop_en pd_en fll_en div_hold
//        locked lost search_done search_fail track_limit]                       out[19:0]
// The five STATUS bits are taken from inside the logic because reg_rdata shows one
// register at a time.
`timescale 1ns / 1ps
module logic_cosim (
    input  logic [18:0] in,
    output logic [19:0] out
);

  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [ 5:0] code;
  logic [ 3:0] track;
  logic        bias_en;
  logic        loop_en;
  logic        pd_en;
  logic        fll_en;
  logic        div_hold;

  embrix_logic dut (
      .clk       (in[18]),
      .rst_n     (in[17]),
      .div128    (in[16]),
      .fll_active(in[15]),
      .fll_far   (in[14]),
      .win_lo    (in[13]),
      .win_hi    (in[12]),
      .reg_write (in[11]),
      .reg_addr  (in[10:8]),
      .reg_wdata (in[7:0]),
      .reg_rdata (reg_rdata),
      .code      (code),
      .track     (track),
      .bias_en   (bias_en),
      .loop_en   (loop_en),
      .pd_en     (pd_en),
      .fll_en    (fll_en),
      .div_hold  (div_hold)
  );

  assign out = {
    code,
    track,
    bias_en,
    loop_en,
    pd_en,
    fll_en,
    div_hold,
    dut.locked,
    dut.registers.lost,
    dut.search_done,
    dut.search_fail,
    dut.registers.track_limit
  };

endmodule
