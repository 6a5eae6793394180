// Register block with a combinational read port
module embrix_registers (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               reg_write,
    input  logic        [ 2:0] reg_addr,
    // No register is wider than six bits and reg_wdata[7:6] is never stored.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        [ 7:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic        [15:0] reg_rdata,
    output logic               launch,
    output logic               launch_preset,
    output logic               launch_warm,
    output logic               track_en,
    output logic        [ 5:0] preset,
    input  logic        [ 5:0] found,
    input  logic        [ 5:0] code,
    input  logic        [ 3:0] track,
    input  logic               locked,
    input  logic               search_done,
    input  logic               search_fail,
    input  logic               lost_event,
    input  logic               limit_event,
    input  logic               window_done,
    input  logic signed [10:0] window_error
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] PRESET = 3'd1;
  localparam logic [2:0] FOUND = 3'd2;
  localparam logic [2:0] CODE = 3'd3;
  localparam logic [2:0] STATUS = 3'd4;
  localparam logic [2:0] ERROR = 3'd5;

  logic               use_preset;
  logic               warm;
  logic               lost;
  logic               track_limit;
  logic signed [10:0] last_error;

  // The start bit is not stored because the sequencer acts on the write itself.
  assign launch        = reg_write && reg_addr == CTRL && reg_wdata[0];
  assign launch_preset = reg_wdata[1];
  assign launch_warm   = reg_wdata[2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      use_preset  <= 1'b0;
      warm        <= 1'b0;
      track_en    <= 1'b0;
      preset      <= '0;
      lost        <= 1'b0;
      track_limit <= 1'b0;
      last_error  <= '0;
    end else begin
      if (reg_write && reg_addr == CTRL) begin
        use_preset <= reg_wdata[1];
        warm       <= reg_wdata[2];
        track_en   <= reg_wdata[3];
      end
      if (reg_write && reg_addr == PRESET) preset <= reg_wdata[5:0];

      // A loss in the same cycle as the clear wins.
      if (lost_event) lost <= 1'b1;
      else if (reg_write && reg_addr == STATUS && reg_wdata[1]) lost <= 1'b0;

      if (limit_event) track_limit <= 1'b1;
      else if (launch) track_limit <= 1'b0;

      if (window_done) last_error <= window_error;
    end
  end

  always_comb begin
    case (reg_addr)
      CTRL:    reg_rdata = {12'd0, track_en, warm, use_preset, 1'b0};
      PRESET:  reg_rdata = {10'd0, preset};
      FOUND:   reg_rdata = {10'd0, found};
      CODE:    reg_rdata = {6'd0, track, code};
      STATUS:  reg_rdata = {11'd0, track_limit, search_fail, search_done, lost, locked};
      ERROR:   reg_rdata = 16'(last_error);
      default: reg_rdata = '0;
    endcase
  end

endmodule
