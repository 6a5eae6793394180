// Loss of lock from fll_far held for four samples (eight reference cycles) or from the
// running sum of the last eight count errors passing +/-4. Both are cleared whenever the
// sequencer is out of lock, so each lock starts with an empty history.
module embrix_lock_monitor (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               active,
    input  logic               far,
    input  logic               window_done,
    input  logic signed [10:0] window_error,
    output logic               loss
);

  localparam int FAR_SAMPLES = 4;
  localparam int DEPTH = 8;
  localparam int SUM_LIMIT = 4;

  logic        [1:0] far_run;
  logic signed [3:0] history[DEPTH];
  logic signed [6:0] sum;
  logic signed [3:0] sample;
  logic signed [6:0] sum_next;
  logic              far_loss;
  logic              count_loss;

  // Errors are clipped at +/-7, which still lets one window far off trip the sum.
  assign sample = window_error > 11'sd7  ? 4'sd7
                : window_error < -11'sd7 ? -4'sd7
                : $signed(window_error[3:0]);

  assign sum_next   = sum + 7'(sample) - 7'(history[DEPTH-1]);
  assign far_loss   = far && far_run == 2'(FAR_SAMPLES - 1);
  assign count_loss = window_done && (sum_next > 7'(SUM_LIMIT) || sum_next < -7'(SUM_LIMIT));
  assign loss       = active && (far_loss || count_loss);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      far_run <= '0;
      sum     <= '0;
      for (int i = 0; i < DEPTH; i++) history[i] <= '0;
    end else if (!active) begin
      far_run <= '0;
      sum     <= '0;
      for (int i = 0; i < DEPTH; i++) history[i] <= '0;
    end else begin
      if (!far) far_run <= '0;
      else if (far_run != 2'(FAR_SAMPLES - 1)) far_run <= far_run + 1'b1;

      if (window_done) begin
        sum        <= sum_next;
        history[0] <= sample;
        for (int i = 1; i < DEPTH; i++) history[i] <= history[i-1];
      end
    end
  end

endmodule
