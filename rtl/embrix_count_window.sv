// Runs band count windows back to back while run is high. Each window clears the div128
// counter, waits for four div128 edges so that the release has passed its synchroniser,
// gates the counter for 256 (coarse) or 512 (fine) logic cycles and reads the count once
// four more edges have passed with the gate low. The div128 toggle also feeds a watchdog,
// and 100 cycles without one end the window with dead instead of a stale count.
module embrix_count_window (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               fine,
    input  logic        [ 9:0] count,
    input  logic               alive,
    output logic               clear_n,
    output logic               enable,
    output logic               done,
    output logic               dead,
    output logic signed [10:0] error
);

  localparam int EDGES = 4;
  localparam int DRAIN_DELAY = 3;
  localparam int SILENCE_LIMIT = 100;
  localparam int COARSE_LENGTH = 256;
  localparam int FINE_LENGTH = 512;

  typedef enum logic [2:0] {
    IDLE,
    CLEAR,
    RELEASE,
    GATE,
    DRAIN
  } state_t;

  state_t       state;
  logic         gate;
  logic         long_window;
  logic   [8:0] timer;
  logic   [2:0] edges;
  logic   [6:0] silence;

  logic         alive_sync;
  logic         alive_last;
  logic         toggle;
  logic         watching;
  logic         counting;
  logic         gate_end;

  // div128 alive toggle
  embrix_synchroniser alive_synchroniser (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (alive),
      .q    (alive_sync)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) alive_last <= 1'b0;
    else alive_last <= alive_sync;
  end

  assign toggle   = alive_sync ^ alive_last;
  assign watching = state == RELEASE || state == GATE || state == DRAIN;
  assign gate_end = long_window ? timer == 9'(FINE_LENGTH - 1) : timer == 9'(COARSE_LENGTH - 1);

  // The drain ignores toggles in its first three cycles, because they can come from div128
  // edges before the gate fell.
  assign counting = state != DRAIN || timer == 9'(DRAIN_DELAY);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      gate        <= 1'b0;
      long_window <= 1'b0;
      timer       <= '0;
      edges       <= '0;
      silence     <= '0;
      clear_n     <= 1'b0;
      done        <= 1'b0;
      dead        <= 1'b0;
      error       <= '0;
    end else begin
      done <= 1'b0;
      dead <= 1'b0;

      // Edges seen and watchdog
      if (toggle && counting && edges != 3'(EDGES)) edges <= edges + 1'b1;
      if (!watching || toggle) silence <= '0;
      else silence <= silence + 1'b1;

      if (!run) begin
        state   <= IDLE;
        gate    <= 1'b0;
        clear_n <= 1'b0;
      end else if (watching && silence == 7'(SILENCE_LIMIT - 1)) begin
        state   <= IDLE;
        gate    <= 1'b0;
        clear_n <= 1'b0;
        dead    <= 1'b1;
      end else begin
        case (state)
          IDLE: state <= CLEAR;

          CLEAR: begin
            clear_n <= 1'b1;
            edges   <= '0;
            state   <= RELEASE;
          end

          // The length is taken here, after the sequencer has acted on the last done.
          RELEASE:
          if (edges == 3'(EDGES)) begin
            gate        <= 1'b1;
            long_window <= fine;
            timer       <= '0;
            state       <= GATE;
          end

          GATE: begin
            timer <= timer + 1'b1;
            if (gate_end) begin
              gate  <= 1'b0;
              timer <= '0;
              edges <= '0;
              state <= DRAIN;
            end
          end

          DRAIN: begin
            if (timer != 9'(DRAIN_DELAY)) timer <= timer + 1'b1;
            if (edges == 3'(EDGES)) begin
              error   <= $signed({1'b0, count}) - (long_window ? 11'sd256 : 11'sd128);
              done    <= 1'b1;
              clear_n <= 1'b0;
              state   <= CLEAR;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // The gate is launched on the falling edge to centre the rounding of the count. It starts
  // a whole number of logic cycles after a div128 edge, and launched on the rising edge
  // every window would read up to half a count high.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) enable <= 1'b0;
    else enable <= gate;
  end

endmodule
