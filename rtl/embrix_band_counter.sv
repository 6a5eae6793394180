// Band counter clocked by div128
module embrix_band_counter (
    input  logic       div128,
    input  logic       rst_n,
    input  logic       clear_n,
    input  logic       enable,
    output logic [9:0] count,
    output logic       alive
);

  logic counting;
  logic enable_sync;

  // Release and enable both pass through synchronisers that the clear also resets. Every
  // flop here then leaves its clear with D equal to Q, and the release needs no timing.
  embrix_synchroniser release_sync (
      .clk  (div128),
      .rst_n(clear_n),
      .d    (1'b1),
      .q    (counting)
  );

  embrix_synchroniser gate_sync (
      .clk  (div128),
      .rst_n(clear_n),
      .d    (enable),
      .q    (enable_sync)
  );

  // The count saturates instead of wrapping, because a divider running at twice its rate
  // must not alias into range.
  always_ff @(posedge div128 or negedge clear_n) begin
    if (!clear_n) count <= '0;
    else if (counting && enable_sync && count != '1) count <= count + 1'b1;
  end

  always_ff @(posedge div128 or negedge rst_n) begin
    if (!rst_n) alive <= 1'b0;
    else alive <= ~alive;
  end

endmodule
