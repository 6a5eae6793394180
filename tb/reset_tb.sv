// Reset test: every output bit of embrix_logic must be 0 or 1 during and right after reset
`timescale 1ns / 1ps
module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        div128 = 1'b0;
  logic        fll_active = 1'b1;
  logic        fll_far = 1'b0;
  logic        win_lo = 1'b0;
  logic        win_hi = 1'b0;
  logic        reg_write = 1'b0;
  logic [ 2:0] reg_addr = 3'd0;
  logic [ 7:0] reg_wdata = 8'd0;
  logic [15:0] reg_rdata;
  logic [ 5:0] code;
  logic [ 3:0] track;
  logic        bias_en;
  logic        loop_en;
  logic        pd_en;
  logic        fll_en;
  logic        div_hold;

  // Bits found unknown at any check, one flag per output bit
  logic [15:0] rdata_unknown[8];
  logic [14:0] pins_unknown;
  int          unknowns;

  embrix_logic dut (.*);

  always #5 clk = ~clk;

  // div128 runs off the logic clock's grid, as it does on the chip
  initial begin
    #3.3;
    forever #10.1 div128 = ~div128;
  end

  task automatic sample;
    logic [14:0] pins;
    pins = {code, track, bias_en, loop_en, pd_en, fll_en, div_hold};
    for (int b = 0; b < 15; b++) if ($isunknown(pins[b])) pins_unknown[b] = 1'b1;
    for (int a = 0; a < 8; a++) begin
      reg_addr = 3'(a);
      #0.1;
      for (int b = 0; b < 16; b++) if ($isunknown(reg_rdata[b])) rdata_unknown[a][b] = 1'b1;
    end
  endtask

  initial begin
    pins_unknown = '0;
    for (int a = 0; a < 8; a++) rdata_unknown[a] = '0;

    // The flops start unknown, so the reset must be a real falling edge
    #2 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk);
    sample();

    // Right after release, and a few clocks on
    rst_n = 1'b1;
    @(posedge clk);
    #1 sample();
    repeat (2) @(posedge clk);
    #1 sample();
    repeat (8) @(posedge clk);
    #1 sample();

    unknowns = $countones(pins_unknown);
    for (int a = 0; a < 8; a++) unknowns += $countones(rdata_unknown[a]);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
