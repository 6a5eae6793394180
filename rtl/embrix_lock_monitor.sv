// Watches fll_far while the detector pump runs alone. fll_far low for 64 reference cycles
// settles the lock, and fll_far high for 8 reference cycles is a step out of it. In lock, a
// running sum of the last eight count errors past +/-4 is a loss as well. Every history is
// cleared while the detector pump is off, so each hand-over starts afresh.
module embrix_lock_monitor (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               watch,
    input  logic               locked,
    input  logic               far_any,
    input  logic               far_all,
    input  logic               window_done,
    input  logic signed [10:0] window_error,
    output logic               settled,
    output logic               far,
    output logic               loss
);

  // Samples in logic cycles, two reference cycles each
  localparam int SETTLE_SAMPLES = 32;
  localparam int FAR_SAMPLES = 4;
  localparam int DEPTH = 8;
  localparam int SUM_LIMIT = 4;

  logic        [4:0] quiet_run;
  logic        [1:0] far_run;
  logic signed [3:0] history[DEPTH];
  logic signed [6:0] sum;
  logic signed [3:0] sample;
  logic signed [6:0] sum_next;
  logic              count_loss;

  // Errors are clipped at +/-7, which still lets one window far off trip the sum.
  assign sample = window_error > 11'sd7  ? 4'sd7
                : window_error < -11'sd7 ? -4'sd7
                : $signed(window_error[3:0]);

  // A logic cycle is quiet only if both of its samples were low, and far only if both were high.
  assign settled    = watch && !far_any && quiet_run == 5'(SETTLE_SAMPLES - 1);
  assign far        = watch && far_all && far_run == 2'(FAR_SAMPLES - 1);
  assign sum_next   = sum + 7'(sample) - 7'(history[DEPTH-1]);
  assign count_loss = window_done && (sum_next > 7'(SUM_LIMIT) || sum_next < -7'(SUM_LIMIT));
  assign loss       = locked && (far || count_loss);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet_run <= '0;
      far_run   <= '0;
    end else if (!watch) begin
      quiet_run <= '0;
      far_run   <= '0;
    end else begin
      if (far_any) quiet_run <= '0;
      else if (quiet_run != 5'(SETTLE_SAMPLES - 1)) quiet_run <= quiet_run + 1'b1;

      if (!far_all) far_run <= '0;
      else if (far_run != 2'(FAR_SAMPLES - 1)) far_run <= far_run + 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum <= '0;
      for (int i = 0; i < DEPTH; i++) history[i] <= '0;
    end else if (!locked) begin
      sum <= '0;
      for (int i = 0; i < DEPTH; i++) history[i] <= '0;
    end else if (window_done) begin
      sum        <= sum_next;
      history[0] <= sample;
      for (int i = 1; i < DEPTH; i++) history[i] <= history[i-1];
    end
  end

endmodule
