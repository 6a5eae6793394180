// The sequencer runs the precharge and the band search after a start (coarse windows with jumps
// of three codes a count, then fine windows with jumps of one and a half, ending on the middle of
// the codes that read fast and slow). Close holds the divider for two cycles and runs the helper
// pump alone until fll_active has stayed low for CLOSE_WAIT reference cycles after the release,
// and then the detector pump takes over on one edge. A helper kick after the phase has landed in
// the zone holds the divider again once fll_active has been low for REALIGN_QUIET logic cycles,
// and the close wait starts over. Lock follows once fll_far has stayed low, a
// step out of the far zone before that goes back to Close, and Close and Lock share one 2.5 us
// time-out that falls back to a fresh search. A loss of lock goes back to Close with the code,
// tracking bank and vtune kept.
module embrix_sequencer #(
    parameter int CLOSE_WAIT    = 80,
    parameter int REALIGN_QUIET = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               launch,
    input  logic               launch_preset,
    input  logic               launch_warm,
    input  logic        [ 5:0] preset,
    input  logic        [ 5:0] code,
    input  logic               fll_active,
    input  logic               window_done,
    input  logic               window_dead,
    input  logic signed [10:0] window_error,
    input  logic               settled,
    input  logic               far,
    input  logic               loss,
    output logic               load,
    output logic        [ 5:0] load_code,
    output logic               window_run,
    output logic               window_fine,
    output logic               loop_en,
    output logic               pd_en,
    output logic               fll_en,
    output logic               div_hold,
    output logic               locked,
    output logic               search_done,
    output logic               search_fail,
    output logic               lost_event,
    output logic        [ 5:0] found
);

  // Waits in logic cycles
  localparam int CLOSE_CYCLES = (CLOSE_WAIT + 1) / 2;
  localparam int QUIET_BITS = $clog2(CLOSE_CYCLES) > 0 ? $clog2(CLOSE_CYCLES) : 1;
  localparam int HOLD_CYCLES = 2;
  localparam int SYNC_CYCLES = 2;
  localparam int RELEASE_CYCLES = HOLD_CYCLES + SYNC_CYCLES;
  localparam int PRECHARGE_CYCLES = 30;
  localparam int TIMEOUT_CYCLES = 250;
  localparam int COARSE_WINDOWS = 3;
  localparam int FINE_WINDOWS = 4;
  localparam logic [5:0] FIRST_CODE = 6'd32;

  if (CLOSE_WAIT < 1 || CLOSE_WAIT > 128) begin : g_close_wait_check
    $error("CLOSE_WAIT must lie in 1..128");
  end

  if (REALIGN_QUIET < 1) begin : g_realign_quiet_check
    $error("REALIGN_QUIET must be at least 1");
  end

  typedef enum logic [2:0] {
    IDLE,
    PRECHARGE,
    SEARCH,
    CLOSE,
    LOCKING,
    LOCKED
  } state_t;

  state_t                  state;
  state_t                  state_next;
  logic   [           7:0] timer;
  logic   [           7:0] timer_next;
  logic   [QUIET_BITS-1:0] quiet;
  logic   [QUIET_BITS-1:0] quiet_next;
  logic   [           2:0] release_wait;
  logic   [           2:0] release_wait_next;
  logic                    landed;
  logic                    landed_next;
  logic                    kicked;
  logic                    kicked_next;
  logic                    fine_phase;
  logic                    fine_phase_next;
  logic   [           1:0] windows;
  logic   [           1:0] windows_next;
  logic   [           5:0] best_code;
  logic   [           5:0] best_code_next;
  logic   [           5:0] best_error;
  logic   [           5:0] best_error_next;
  logic   [           5:0] fast_code;
  logic   [           5:0] fast_code_next;
  logic                    fast_seen;
  logic                    fast_seen_next;
  logic   [           5:0] slow_code;
  logic   [           5:0] slow_code_next;
  logic                    slow_seen;
  logic                    slow_seen_next;
  logic                    last_positive;
  logic                    last_positive_next;
  logic                    single_step;
  logic                    single_step_next;
  logic                    preset_mode;
  logic                    preset_mode_next;
  logic                    retried;
  logic                    retried_next;
  logic                    search_done_next;
  logic                    search_fail_next;
  logic   [           5:0] found_next;

  // Search arithmetic
  logic                    positive;
  logic                    negative;
  logic   [          10:0] error_abs;
  logic   [           5:0] magnitude;
  logic   [           7:0] coarse_product;
  logic   [           5:0] coarse_step;
  logic   [           5:0] fine_step;
  logic   [           5:0] jump;
  logic   [           5:0] target;
  logic                    one_code;
  logic                    at_edge;
  logic                    better;
  logic                    fine_finish;
  logic   [           5:0] fast_now;
  logic   [           5:0] slow_now;
  logic                    bracketed;
  logic   [           5:0] middle;

  function automatic logic [5:0] move(input logic [5:0] from, input logic up,
                                      input logic [5:0] distance);
    logic [6:0] sum;
    sum = {1'b0, from} + {1'b0, distance};
    if (up) move = sum[6] ? 6'd63 : sum[5:0];
    else move = from < distance ? 6'd0 : from - distance;
  endfunction

  // A positive error means the VCO is fast and the code must go up (more capacitance).
  // Errors are clipped at 42 counts, which already gives the largest jump of 63 codes.
  assign positive       = window_error > 0;
  assign negative       = window_error < 0;
  assign error_abs      = negative ? 11'(-window_error) : 11'(window_error);
  assign magnitude      = error_abs > 11'd42 ? 6'd42 : error_abs[5:0];
  assign coarse_product = 8'(magnitude) * 8'd3;
  assign coarse_step    = coarse_product > 8'd63 ? 6'd63 : coarse_product[5:0];
  assign fine_step      = magnitude + (magnitude >> 1);
  assign jump           = fine_phase ? fine_step : coarse_step;
  assign target         = move(code, positive, jump);
  assign one_code       = fine_step == 6'd1 || (positive && code == 6'd62) || (negative && code == 6'd1);
  assign at_edge        = (code == 6'd0 && negative) || (code == 6'd63 && positive);

  // Fine search ends at a zero error, at a sign change across one code, or after four
  // windows, and keeps the code of the smallest error (the later one on a tie).
  assign better         = windows == '0 || magnitude <= best_error;

  // A single count reads up to one count off, which is 1.2 to 1.6 codes, so the smallest error
  // alone can end two codes from the target. Once a code has read fast and a higher code slow,
  // the target lies between them and the search ends on the middle, rounded toward the slower
  // code because the varactor reaches further above vmid than below it.
  assign fast_now       = positive && (!fast_seen || code > fast_code) ? code : fast_code;
  assign slow_now       = negative && (!slow_seen || code < slow_code) ? code : slow_code;
  assign bracketed      = (fast_seen || positive) && (slow_seen || negative) && slow_now > fast_now;
  assign middle         = 6'((7'(fast_now) + 7'(slow_now) + 7'd1) >> 1);
  assign fine_finish    = (!positive && !negative)
                       || (windows != '0 && single_step && positive != last_positive)
                       || windows == 2'(FINE_WINDOWS - 1);

  always_comb begin
    state_next         = state;
    timer_next         = timer;
    quiet_next         = quiet;
    release_wait_next  = release_wait;
    landed_next        = landed;
    kicked_next        = kicked;
    fine_phase_next    = fine_phase;
    windows_next       = windows;
    best_code_next     = best_code;
    best_error_next    = best_error;
    fast_code_next     = fast_code;
    fast_seen_next     = fast_seen;
    slow_code_next     = slow_code;
    slow_seen_next     = slow_seen;
    last_positive_next = last_positive;
    single_step_next   = single_step;
    preset_mode_next   = preset_mode;
    retried_next       = retried;
    search_done_next   = search_done;
    search_fail_next   = search_fail;
    found_next         = found;
    load               = 1'b0;
    load_code          = code;
    lost_event         = 1'b0;

    if (launch) begin
      if (launch_preset && launch_warm) state_next = CLOSE;
      else state_next = PRECHARGE;
      timer_next       = '0;
      quiet_next       = '0;
      fine_phase_next  = 1'b0;
      windows_next     = '0;
      preset_mode_next = launch_preset;
      retried_next     = 1'b0;
      search_done_next = 1'b0;
      search_fail_next = 1'b0;
      load             = 1'b1;
      load_code        = launch_preset ? preset : FIRST_CODE;
    end else begin
      case (state)
        PRECHARGE:
        if (timer == 8'(PRECHARGE_CYCLES - 1)) begin
          if (preset_mode) state_next = CLOSE;
          else state_next = SEARCH;
          timer_next = '0;
          quiet_next = '0;
        end else begin
          timer_next = timer + 1'b1;
        end

        SEARCH:
        if (window_dead || (window_done && at_edge)) begin
          state_next       = IDLE;
          search_fail_next = 1'b1;
        end else if (window_done && !fine_phase) begin
          load           = 1'b1;
          load_code      = target;
          fast_seen_next = 1'b0;
          slow_seen_next = 1'b0;
          if (magnitude <= 6'd1 || windows == 2'(COARSE_WINDOWS - 1)) begin
            fine_phase_next = 1'b1;
            windows_next    = '0;
          end else begin
            windows_next = windows + 1'b1;
          end
        end else if (window_done) begin
          if (better) begin
            best_code_next  = code;
            best_error_next = magnitude;
          end
          fast_code_next = fast_now;
          fast_seen_next = fast_seen || positive;
          slow_code_next = slow_now;
          slow_seen_next = slow_seen || negative;
          load           = 1'b1;
          if (fine_finish) begin
            load_code        = bracketed ? middle : better ? code : best_code;
            found_next       = load_code;
            search_done_next = 1'b1;
            state_next       = CLOSE;
            timer_next       = '0;
            quiet_next       = '0;
          end else begin
            load_code          = target;
            single_step_next   = one_code;
            last_positive_next = positive;
            windows_next       = windows + 1'b1;
          end
        end

        CLOSE, LOCKING:
        if (state == LOCKING && settled) begin
          state_next   = LOCKED;
          retried_next = 1'b0;
        end else if (timer == 8'(TIMEOUT_CYCLES - 1)) begin
          if (retried) begin
            state_next       = IDLE;
            search_fail_next = 1'b1;
          end else begin
            state_next       = PRECHARGE;
            timer_next       = '0;
            fine_phase_next  = 1'b0;
            windows_next     = '0;
            preset_mode_next = 1'b0;
            retried_next     = 1'b1;
            search_done_next = 1'b0;
            load             = 1'b1;
            load_code        = FIRST_CODE;
          end
        end else begin
          // A step out of the far zone before lock realigns the divider, and the time-out runs on.
          timer_next = timer + 1'b1;
          if (state == LOCKING) begin
            if (far) begin
              state_next = CLOSE;
              quiet_next = '0;
            end
          end else if (release_wait != '0) begin
            release_wait_next = release_wait - 1'b1;
            quiet_next        = '0;
          end else if (fll_active) begin
            quiet_next  = '0;
            kicked_next = landed;
          end else if (kicked && int'(quiet) == REALIGN_QUIET - 1) begin
            // A kick from the zone's edge is the smallest the helper gives and leaves the phase
            // just inside the edge, so we hold the divider again to restart from the centre.
            release_wait_next = 3'(RELEASE_CYCLES);
            landed_next       = 1'b0;
            kicked_next       = 1'b0;
            quiet_next        = '0;
          end else begin
            landed_next = 1'b1;
            if (quiet == QUIET_BITS'(CLOSE_CYCLES - 1)) begin
              state_next = LOCKING;
              quiet_next = '0;
            end else quiet_next = quiet + 1'b1;
          end
        end

        LOCKED:
        if (loss || window_dead) begin
          state_next = CLOSE;
          timer_next = '0;
          quiet_next = '0;
          lost_event = 1'b1;
        end

        default: ;
      endcase
    end

    // Every Close starts with the divider held. Its first samples of fll_active still come
    // through the synchroniser from before the release, so they are not counted.
    if (state_next == CLOSE && (state != CLOSE || launch)) begin
      release_wait_next = 3'(RELEASE_CYCLES);
      landed_next       = 1'b0;
      kicked_next       = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      quiet         <= '0;
      release_wait  <= '0;
      landed        <= 1'b0;
      kicked        <= 1'b0;
      fine_phase    <= 1'b0;
      windows       <= '0;
      best_code     <= '0;
      best_error    <= '0;
      fast_code     <= '0;
      fast_seen     <= 1'b0;
      slow_code     <= '0;
      slow_seen     <= 1'b0;
      last_positive <= 1'b0;
      single_step   <= 1'b0;
      preset_mode   <= 1'b0;
      retried       <= 1'b0;
      search_done   <= 1'b0;
      search_fail   <= 1'b0;
      found         <= '0;
      window_run    <= 1'b0;
      window_fine   <= 1'b0;
      loop_en       <= 1'b1;
      pd_en         <= 1'b0;
      fll_en        <= 1'b0;
      div_hold      <= 1'b0;
      locked        <= 1'b0;
    end else begin
      state         <= state_next;
      timer         <= timer_next;
      quiet         <= quiet_next;
      release_wait  <= release_wait_next;
      landed        <= landed_next;
      kicked        <= kicked_next;
      fine_phase    <= fine_phase_next;
      windows       <= windows_next;
      best_code     <= best_code_next;
      best_error    <= best_error_next;
      fast_code     <= fast_code_next;
      fast_seen     <= fast_seen_next;
      slow_code     <= slow_code_next;
      slow_seen     <= slow_seen_next;
      last_positive <= last_positive_next;
      single_step   <= single_step_next;
      preset_mode   <= preset_mode_next;
      retried       <= retried_next;
      search_done   <= search_done_next;
      search_fail   <= search_fail_next;
      found         <= found_next;

      // The enables are decoded into flops to keep glitches off the analog blocks.
      window_run    <= state_next == SEARCH || state_next == LOCKED;
      window_fine   <= state_next == LOCKED || fine_phase_next;
      // loop_en low precharges the filter, so it is low only for Start and the search. In reset
      // and IDLE the switch stays closed with both pumps off and the filter keeps its voltage,
      // which a warm preset start needs.
      loop_en       <= !(state_next == PRECHARGE || state_next == SEARCH);
      // The helper pump runs only in Close and the detector pump only after it, so the two
      // change over on one edge and are never on together.
      pd_en         <= state_next == LOCKING || state_next == LOCKED;
      fll_en        <= state_next == CLOSE;
      div_hold      <= state_next == CLOSE && release_wait_next > 3'(SYNC_CYCLES);
      locked        <= state_next == LOCKED;
    end
  end

endmodule
