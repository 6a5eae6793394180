// Holds the applied band code and the four-unit tracking bank. The sequencer loads a code
// (and two tracking units) during the search and at a preset. In lock, win_hi or win_lo
// held for 16 cycles moves the bank one unit toward the window centre, and no further step
// follows for 200 cycles. A step past an empty bank moves the code down by one on the same
// edge as the bank fills to four units, and a step past a full bank moves the code up by one
// as the bank empties, so the swap itself changes the frequency only by the carry's DNL.
module embrix_tracking (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] load_code,
    input  logic       enable,
    input  logic       win_lo,
    input  logic       win_hi,
    output logic [5:0] code,
    output logic [3:0] track,
    output logic       limit
);

  localparam int HOLD = 16;
  localparam int HOLDOFF = 200;
  localparam logic [3:0] TWO_UNITS = 4'b0011;

  logic [3:0] hold_hi;
  logic [3:0] hold_lo;
  logic [7:0] holdoff;
  logic       raise;
  logic       lower;
  logic       speed_up;
  logic       slow_down;

  // win_hi means vtune is high and the VCO needs less capacitance.
  assign raise     = win_hi && !win_lo;
  assign lower     = win_lo && !win_hi;
  assign speed_up  = raise && hold_hi == 4'(HOLD - 1) && holdoff == '0;
  assign slow_down = lower && hold_lo == 4'(HOLD - 1) && holdoff == '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code    <= 6'd32;
      track   <= TWO_UNITS;
      hold_hi <= '0;
      hold_lo <= '0;
      holdoff <= '0;
      limit   <= 1'b0;
    end else begin
      limit <= 1'b0;

      if (!enable || !raise) hold_hi <= '0;
      else if (hold_hi != 4'(HOLD - 1)) hold_hi <= hold_hi + 1'b1;
      if (!enable || !lower) hold_lo <= '0;
      else if (hold_lo != 4'(HOLD - 1)) hold_lo <= hold_lo + 1'b1;

      if (!enable) holdoff <= '0;
      else if (holdoff != '0) holdoff <= holdoff - 1'b1;

      if (load) begin
        code  <= load_code;
        track <= TWO_UNITS;
      end else if (enable && (speed_up || slow_down)) begin
        holdoff <= 8'(HOLDOFF - 1);

        // Remove a unit
        if (speed_up) begin
          if (track != 4'b0000) track <= track >> 1;
          else if (code != 6'd0) begin
            code  <= code - 1'b1;
            track <= 4'b1111;
          end else limit <= 1'b1;
        end

        // Add a unit
        if (slow_down) begin
          if (track != 4'b1111) track <= {track[2:0], 1'b1};
          else if (code != 6'd63) begin
            code  <= code + 1'b1;
            track <= 4'b0000;
          end else limit <= 1'b1;
        end
      end
    end
  end

endmodule
