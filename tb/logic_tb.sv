// Self-checking testbench of embrix_logic around the loop model, one case a run
module logic_tb;
  import model_params::*;

  parameter int CLOSE_WAIT = 80;
  parameter int REALIGN_QUIET = 4;

  // registers
  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] PRESET = 3'd1;
  localparam logic [2:0] FOUND = 3'd2;
  localparam logic [2:0] CODE = 3'd3;
  localparam logic [2:0] STATUS = 3'd4;
  localparam logic [2:0] ERROR = 3'd5;
  localparam logic [7:0] START = 8'h01;
  localparam logic [7:0] USE_PRESET = 8'h02;
  localparam logic [7:0] WARM = 8'h04;
  localparam logic [7:0] TRACK_EN = 8'h08;
  localparam logic [4:0] LOCKED = 5'h01;
  localparam logic [4:0] LOST = 5'h02;
  localparam logic [4:0] SEARCH_DONE = 5'h04;
  localparam logic [4:0] SEARCH_FAIL = 5'h08;

  // sequence of the logic
  localparam logic [5:0] FIRST_CODE = 6'd32;
  localparam logic [3:0] TWO_UNITS = 4'b0011;
  localparam int PRECHARGE_CYCLES = 30;
  localparam int TIMEOUT_CYCLES = 250;
  localparam int LOCK_CYCLES = 32;
  localparam int CLOSE_CYCLES = (CLOSE_WAIT + 1) / 2;
  localparam int HOLD_CYCLES = 2;
  localparam int SYNC_CYCLES = 2;
  localparam int N = 32;
  localparam int FAR_SAMPLES = 4;
  localparam int COARSE_WINDOWS = 3;
  localparam int FINE_WINDOWS = 4;
  localparam int HOLD = 16;
  localparam int HOLDOFF = 200;
  localparam int SUM_LIMIT = 4;
  localparam int COARSE_LENGTH = 256;
  localparam int FINE_LENGTH = 512;

  // case set-up
  localparam real FIRST_EDGE = 2.0e-9;
  localparam real BURST_DELAY = 1.5e-9;
  localparam real HELD_OFF_HZ = 40.0e6;
  localparam real SLIP_DEG = 180.0;
  localparam real LOSS_WAIT = 8 * 5.5e-6;  // eight monitor windows
  localparam real SKIP_TIME = 2.0e-9;  // the divider misses about 13 VCO cycles
  localparam real EDGE_CYCLES = 40.0;  // reference cycles from the landing to the zone's edge

  // model and logic
  logic        ref_in = 1'b0;
  logic        clk_out_p;
  logic        clk_out_n;
  logic        clk_logic;
  logic        div128;
  logic        fll_active;
  logic        fll_far;
  logic        win_lo;
  logic        win_hi;
  logic [ 5:0] code;
  logic [ 3:0] track;
  logic        bias_en;
  logic        loop_en;
  logic        pd_en;
  logic        fll_en;
  logic        div_hold;
  real         vdd = 0.0;
  real         vss = 0.0;
  real         temperature = 27.0;
  real         vco_offset_hz = 0.0;
  real         div_extra_delay = 0.0;
  logic        div_stop = 1'b0;
  real         pd_delay = 0.0;

  // fll_far as the logic sees it, which a case can hold low to leave loss to the count alone
  logic        far_hidden = 1'b0;
  logic        logic_far;
  assign logic_far = fll_far && !far_hidden;

  logic        rst_n = 1'b0;
  logic        reg_write = 1'b0;
  logic [ 2:0] reg_addr = STATUS;
  logic [ 7:0] reg_wdata = 8'd0;
  logic [15:0] reg_rdata;

  embrix_model #(
      .CLOSE_WAIT(CLOSE_WAIT)
  ) pll (
      .ref_in         (ref_in),
      .clk_out_p      (clk_out_p),
      .clk_out_n      (clk_out_n),
      .clk_logic      (clk_logic),
      .div128         (div128),
      .fll_active     (fll_active),
      .fll_far        (fll_far),
      .win_lo         (win_lo),
      .win_hi         (win_hi),
      .code           (code),
      .track          (track),
      .en             (bias_en),
      .loop_en        (loop_en),
      .pd_en          (pd_en),
      .fll_en         (fll_en),
      .div_hold       (div_hold),
      .vdd            (vdd),
      .vss            (vss),
      .temperature    (temperature),
      .vco_offset_hz  (vco_offset_hz),
      .div_extra_delay(div_extra_delay),
      .div_stop       (div_stop),
      .pd_delay       (pd_delay)
  );

  embrix_logic #(
      .CLOSE_WAIT   (CLOSE_WAIT),
      .REALIGN_QUIET(REALIGN_QUIET)
  ) dut (
      .clk       (clk_logic),
      .rst_n     (rst_n),
      .div128    (div128),
      .fll_active(fll_active),
      .fll_far   (logic_far),
      .win_lo    (win_lo),
      .win_hi    (win_hi),
      .reg_write (reg_write),
      .reg_addr  (reg_addr),
      .reg_wdata (reg_wdata),
      .reg_rdata (reg_rdata),
      .code      (code),
      .track     (track),
      .bias_en   (bias_en),
      .loop_en   (loop_en),
      .pd_en     (pd_en),
      .fll_en    (fll_en),
      .div_hold  (div_hold)
  );

  // plusargs

  function automatic string text_arg(string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "logic_tb: +%s= is required", name);
    return text;
  endfunction

  function automatic bit given(string name);
    string text;
    return $value$plusargs({name, "=%s"}, text);
  endfunction

  function automatic real number(string name);
    string text = text_arg(name);
    if (!value_ok(text)) $fatal(1, "logic_tb: +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  function automatic real number_or(string name, real fallback);
    return given(name) ? number(name) : fallback;
  endfunction

  function automatic int whole(string name, int fallback = 0);
    real x = number_or(name, real'(fallback));
    if (x != $floor(x)) $fatal(1, "logic_tb: +%s must be a whole number", name);
    return int'(x);
  endfunction

  // $realtime is truncated to whole time units inside an expression (Verilator 5.046), so it is
  // copied into a real first.
  function automatic real now();
    real time_ps;
    time_ps = $realtime;
    return time_ps * 1.0e-12;
  endfunction

  function automatic real us(real seconds);
    return seconds * 1.0e6;
  endfunction

  function automatic string elapsed(real at, real from);
    return at >= 0.0 && from >= 0.0 ? $sformatf("%.2f us", us(at - from)) : "never";
  endfunction

  // verdict

  string name;
  string problems[$];
  int    problem_count = 0;
  real   deadline = -1.0;
  real   ref_hz;
  int    trace_fd = 0;

  function automatic void fail(string message);
    problem_count++;
    if (problems.size() < 3) problems.push_back($sformatf("%s at %.3f us", message, us(now())));
  endfunction

  function automatic void check(bit condition, string message);
    if (!condition) fail(message);
  endfunction

  function automatic string problem_text();
    string text = "";
    foreach (problems[i]) text = {text, i ? "; " : "", problems[i]};
    if (problem_count > problems.size()) text = {text, $sformatf(" (%0d more)", problem_count - problems.size())};
    return text;
  endfunction

  function automatic void report(string detail);
    if (problem_count == 0) $display("case %s pass %s", name, detail);
    else $display("case %s fail %s; %s", name, problem_text(), detail);
    $display("failures = %0d", problem_count > 0);
    $display("cases = 1");
    if (trace_fd) $fclose(trace_fd);
    $finish;
  endfunction

  function automatic void unfinished(string why);
    $display("case %s fail did not reach its end: %s%s%s", name, why, problem_count ? "; " : "", problem_text());
    $display("failures = 1");
    $display("cases = 0");
    if (trace_fd) $fclose(trace_fd);
    $finish;
  endfunction

  // host bus

  task automatic write_register(logic [2:0] address, logic [7:0] data);
    @(negedge clk_logic);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk_logic);
    reg_write = 1'b0;
  endtask

  logic [15:0] status_seen;

  task automatic read_register(logic [2:0] address, output logic [15:0] data);
    @(negedge clk_logic);
    reg_addr = address;
    #1;
    data = reg_rdata;
    if (address == STATUS) status_seen |= data;
  endtask

  // Polls STATUS once a cycle until a bit of mask is set; at is -1 if until passes first.
  task automatic wait_status(logic [4:0] mask, real limit, output real at, output logic [15:0] status);
    at = -1.0;
    forever begin
      read_register(STATUS, status);
      if ((status[4:0] & mask) != 0) begin
        at = now();
        return;
      end
      if (now() >= limit) return;
    end
  endtask

  task automatic wait_time(real seconds);
    real limit = now() + seconds;
    while (now() < limit) @(negedge clk_logic);
  endtask

  task automatic power_up();
    rst_n = 1'b0;
    repeat (4) @(posedge clk_logic);
    @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (2) @(posedge clk_logic);
  endtask

  // a preset start with tracking on, which must lock within 5 us; failure names what it was for
  task automatic tracked_preset_lock(input string failure, output real at, output logic [15:0] status);
    power_up();
    write_register(PRESET, 8'(preset_code));
    write_register(CTRL, START | USE_PRESET | TRACK_EN);
    wait_status(LOCKED, start_time + 5.0e-6, at, status);
    check(at >= 0.0, failure);
  endtask

  // a cold start with the search, which must lock within 45 us
  task automatic cold_lock(input string failure, output real at, output logic [15:0] status);
    power_up();
    write_register(CTRL, START);
    wait_status(LOCKED, start_time + 45.0e-6, at, status);
    check(at >= 0.0, failure);
  endtask

  // reference source
  task automatic reference();
    real period = 1.0 / ref_hz;
    for (longint k = 0;; k++) begin
      #((FIRST_EDGE + real'(k) * period - now()) * 1.0e12);
      ref_in = 1'b1;
      #(period * 0.5e12);
      ref_in = 1'b0;
    end
  endtask

  // ---------------------------------------------------------------------------------------------
  // Monitors. At each logic edge, sample_edge takes what the logic takes (its inputs and its own
  // outputs before the edge) and predicts the code, the search, the hand-over, the lock and the loss
  // decisions. check_edge runs 1 ps later and compares the outputs with the prediction and the
  // sequence rules.

  longint     edges = 0;
  int         since_release = 0;
  logic       was_loop_en = 1'b0;
  logic       was_pd_en = 1'b0;
  logic       was_fll_en = 1'b0;
  logic       was_hold = 1'b0;
  logic       was_locked = 1'b0;
  logic       was_lost = 1'b0;
  logic [5:0] was_code = FIRST_CODE;
  logic [3:0] was_track = TWO_UNITS;

  // host view
  logic [7:0] ctrl_shadow = 8'd0;
  logic [5:0] preset_shadow = 6'd0;
  longint     start_edge = -1;
  real        start_time = -1.0;
  int         starts = 0;
  logic       start_preset = 1'b0;
  logic       start_warm = 1'b0;
  bit         precharge_close = 0;

  // expected code and tracking bank
  logic [5:0] model_code = FIRST_CODE;
  logic [3:0] model_track = TWO_UNITS;
  bit         code_reported = 0;

  // fll_active as the logic samples it, and at every reference edge
  logic       active_fall = 1'b0;
  int         quiet_samples[3] = '{0, 0, 0};
  int         quiet_run = 0;
  int         quiet_at_pd_min = 1 << 30;
  int         short_quiet = 0;
  int         close_quiet = 0;
  bit         pd_due = 0;
  bit         landed = 0;
  bit         kicked = 0;
  bit         realign_due = 0;
  longint     active_edge = -1;

  // fll_far as the logic samples it, and at every reference edge
  logic       far_fall = 1'b0;
  logic       far_rise_meta = 1'b0;
  logic       far_rise_sync = 1'b0;
  logic       far_fall_meta = 1'b0;
  logic       far_fall_sync = 1'b0;
  int         far_run = 0;
  int         far_quiet = 0;
  int         far_quiet_run = 0;
  bit         settle_due = 0;
  bit         step_due = 0;

  // both pumps on
  int         overlaps = 0;

  // Close, hold, hand-over, lock and loss
  longint     close_edge = -1;
  longint     timeout_edge = -1;
  longint     hold_edge = -1;
  longint     hold_end_edge = -1;
  longint     pd_edge = -1;
  int         holds = 0;
  int         realigns = 0;
  longint     realign_edge = -1;
  real        realign_time = -1.0;
  int         realign_gap = 0;
  int         returns = 0;
  real        pd_time = -1.0;
  real        pd_offset = 0.0;
  bit         timeout_missed = 0;
  bit         retried = 0;
  int         closes = 0;
  int         pd_rises = 0;
  int         locks = 0;
  int         losses = 0;
  int         timeouts = 0;
  int         loop_rises = 0;
  int         helper_cycles_min = 1 << 30;
  int         helper_cycles_max = 0;
  real        lock_time = -1.0;
  real        loss_time = -1.0;
  real        loss_vtune = 0.0;
  real        timeout_time = -1.0;
  real        close_time = -1.0;
  string      loss_due = "";
  string      loss_cause = "";

  // band search
  bit         searching = 0;
  longint     search_open = 0;
  bit         fine = 0;
  int         windows = 0;
  int         best_code = 0;
  int         best_magnitude = 0;
  int         fast_code = 0;
  bit         fast_seen = 0;
  int         slow_code = 0;
  bit         slow_seen = 0;
  bit         last_positive = 0;
  bit         single_step = 0;
  bit         expect_fail = 0;
  bit         expect_close = 0;
  int         search_windows = 0;
  int         search_coarse = 0;
  int         search_fine = 0;
  longint     last_done_edge = -1;
  bit         last_done_fine = 0;
  int         coarse_cycles = 0;
  int         fine_cycles = 0;
  int         first_error = 1 << 30;
  string      search_trace = "";

  // count windows and the lock monitor
  longint     windows_stop = 0;
  int         window_count = 0;
  int         lock_windows = 0;
  string      lock_errors = "";
  int         last_error = 0;
  bit         negative_seen = 0;
  int         history[$];

  // tracking
  logic       hi_meta = 1'b0;
  logic       hi_sync = 1'b0;
  logic       lo_meta = 1'b0;
  logic       lo_sync = 1'b0;
  int         hold_hi = 0;
  int         hold_lo = 0;
  int         holdoff = 0;
  int         steps = 0;
  int         swaps = 0;
  int         steps_before_swap = 0;
  string      step_trace = "";
  real        swap_time = -1.0;
  string      swap_text = "";
  longint     step_edge = -1;
  int         step_gap_min = 1 << 30;

  // per reference cycle
  bit         phase_watch = 0;
  real        phase_ref = 0.0;
  real        phase_peak = 0.0;
  int         active_in_lock = 0;
  int         far_in_lock = 0;
  int         active_after_release = 0;
  real        vtune_at_edge = 0.0;
  real        last_error_deg = 0.0;
  real        held_off_hz = 0.0;
  real        offset_rate = 0.0;
  real        temp_rate = 0.0;
  real        delay_rate = 0.0;
  real        delay_end = 0.0;

  function automatic int magnitude_of(int error);
    int m = error < 0 ? -error : error;
    return m > 42 ? 42 : m;
  endfunction

  function automatic logic [5:0] move(logic [5:0] from, bit up, int distance);
    int to = up ? int'(from) + distance : int'(from) - distance;
    return 6'(to < 0 ? 0 : (to > 63 ? 63 : to));
  endfunction

  function automatic int units(logic [3:0] bank);
    return int'(bank[0]) + int'(bank[1]) + int'(bank[2]) + int'(bank[3]);
  endfunction

  function automatic void begin_search(longint from);
    searching      = 1;
    search_open    = from + PRECHARGE_CYCLES;
    fine           = 0;
    windows        = 0;
    best_code      = 0;
    best_magnitude = 0;
    fast_seen      = 0;
    slow_seen      = 0;
    last_positive  = 0;
    single_step    = 0;
    last_done_edge = -1;
  endfunction

  function automatic void end_search(longint at);
    searching = 0;
    windows_stop = at;
  endfunction

  // one band search window and the code it was counted at
  function automatic void search_window(logic [5:0] counted, int error);
    int m = magnitude_of(error);
    bit positive = error > 0;
    bit better;
    logic [5:0] target;

    // Back-to-back windows of one kind repeat every gate plus the clear, release and drain.
    if (last_done_edge >= 0 && fine == last_done_fine) begin
      int cycles = int'(edges - last_done_edge);
      int extra = cycles - (fine ? FINE_LENGTH : COARSE_LENGTH);
      if (extra < 8 || extra > 40) fail($sformatf("a window of %0d cycles (fine %0d)", cycles, fine));
      if (fine && fine_cycles == 0) fine_cycles = cycles;
      if (!fine && coarse_cycles == 0) coarse_cycles = cycles;
    end
    last_done_edge = edges;
    last_done_fine = fine;
    search_windows++;
    if (fine) search_fine++;
    else search_coarse++;
    if (first_error == 1 << 30) first_error = error;
    search_trace = {search_trace, search_trace.len() ? " " : "", $sformatf("%0d:%0d", counted, error)};
    model_track = TWO_UNITS;

    if ((counted == 6'd0 && error < 0) || (counted == 6'd63 && error > 0)) begin
      expect_fail = 1;
      end_search(edges);
    end else if (!fine) begin
      model_code = move(counted, positive, m * 3 > 63 ? 63 : m * 3);
      fast_seen = 0;
      slow_seen = 0;
      if (m <= 1 || windows == COARSE_WINDOWS - 1) begin
        fine = 1;
        windows = 0;
      end else windows++;
    end else begin
      better = windows == 0 || m <= best_magnitude;
      if (better) begin
        best_code = counted;
        best_magnitude = m;
      end
      if (error > 0 && (!fast_seen || counted > fast_code)) fast_code = counted;
      if (error < 0 && (!slow_seen || counted < slow_code)) slow_code = counted;
      fast_seen |= error > 0;
      slow_seen |= error < 0;
      if (error == 0 || (windows != 0 && single_step && positive != last_positive) || windows == FINE_WINDOWS - 1) begin
        // A fast code below a slow one brackets the target: the middle, rounded toward the slow code.
        if (fast_seen && slow_seen && slow_code > fast_code) best_code = (fast_code + slow_code + 1) / 2;
        model_code = 6'(best_code);
        expect_close = 1;
        end_search(edges);
      end else begin
        target = move(counted, positive, m + m / 2);
        single_step = int'(target) - int'(counted) == 1 || int'(counted) - int'(target) == 1;
        last_positive = positive;
        model_code = target;
        windows++;
      end
    end
  endfunction

  // the logic's inputs and its outputs before each edge
  always @(posedge clk_logic) begin
    bit launch;
    bit loading;
    bit enable;
    bit raise;
    bit lower;
    bit speed_up;
    bit slow_down;
    bit far_loss;
    bit count_loss;
    bit far_all;
    bit far_any;
    int error;
    int sum;

    edges++;
    launch = 0;
    loading = 0;
    count_loss = 0;
    error = int'(dut.window_error);
    enable = was_locked && ctrl_shadow[3];
    since_release = rst_n ? since_release + 1 : 0;
    if (!rst_n) begin
      ctrl_shadow = 8'd0;
      preset_shadow = 6'd0;
      model_code = FIRST_CODE;
      model_track = TWO_UNITS;
    end

    // host writes, ignored on the first two edges after the release
    if (reg_write && since_release >= 3) begin
      if (reg_addr == CTRL) begin
        ctrl_shadow = reg_wdata & 8'h0e;
        if (reg_wdata[0]) begin
          launch          = 1;
          loading            = 1;
          start_edge      = edges;
          start_time      = now();
          start_preset    = reg_wdata[1];
          start_warm      = reg_wdata[2];
          precharge_close = reg_wdata[1] && !reg_wdata[2];
          starts++;
          model_code      = reg_wdata[1] ? preset_shadow : FIRST_CODE;
          model_track     = TWO_UNITS;
          retried         = 0;
          expect_fail     = 0;
          expect_close    = 0;
          windows_stop    = edges;
          if (reg_wdata[1]) searching = 0;
          else begin_search(edges);
        end
      end
      if (reg_addr == PRESET) preset_shadow = reg_wdata[5:0];
    end

    // count windows; a window may still end one edge after the logic has left its state
    if (dut.window_done) begin
      window_count++;
      last_error = error;
      if (error < 0) negative_seen = 1;
    end
    if ((dut.window_done || dut.window_dead) && !launch) begin
      if (was_locked) begin
        if (dut.window_done) begin
          lock_windows++;
          lock_errors = {lock_errors, lock_errors.len() ? " " : "", $sformatf("%0d", error)};
        end
      end else if (searching && edges > search_open) begin
        loading = 1;
        if (dut.window_done) search_window(code, error);
        else begin
          expect_fail = 1;
          end_search(edges);
        end
      end else if (edges > windows_stop + 1) begin
        fail($sformatf("a count window ended outside a search or lock (error %0d)", error));
      end
    end

    // Close: fll_active counts once every synchronised sample was taken after the release, and the
    // sample in use is the one of two rising edges before. A high sample after a low one since the
    // release is a kick, and REALIGN_QUIET low samples after a kick hold the divider again.
    pd_due = 0;
    realign_due = 0;
    if (was_loop_en && was_fll_en && !launch) begin
      if (hold_end_edge < close_edge || hold_end_edge < hold_edge || edges <= hold_end_edge + SYNC_CYCLES)
        close_quiet = 0;
      else if (quiet_samples[1] == 0) begin
        close_quiet = 0;
        kicked = landed;
        active_edge = edges;
      end else if (kicked && close_quiet == REALIGN_QUIET - 1) begin
        realign_due = 1;
        realign_gap = int'(edges - active_edge);
        landed = 0;
        kicked = 0;
        close_quiet = 0;
      end else begin
        landed = 1;
        if (close_quiet == CLOSE_CYCLES - 1) begin
          pd_due = 1;
          close_quiet = 0;
        end else close_quiet++;
      end
    end else begin
      close_quiet = 0;
      landed = 0;
      kicked = 0;
    end

    // With the detector pump on, a logic cycle is quiet if both samples of fll_far were low and far
    // if both were high.
    far_all = far_rise_sync && far_fall_sync;
    far_any = far_rise_sync || far_fall_sync;
    step_due = was_pd_en && far_all && far_run == FAR_SAMPLES - 1;
    settle_due = was_pd_en && !far_any && far_quiet == LOCK_CYCLES - 1;
    if (!was_pd_en || !far_all) far_run = 0;
    else if (far_run != FAR_SAMPLES - 1) far_run++;
    if (!was_pd_en || far_any) far_quiet = 0;
    else if (far_quiet != LOCK_CYCLES - 1) far_quiet++;

    // lock monitor: fll_far for eight reference cycles, the sum of the last eight clipped errors,
    // or the divider watchdog
    if (was_locked && dut.window_done) begin
      sum = 0;
      history.push_front(error > 7 ? 7 : (error < -7 ? -7 : error));
      if (history.size() > 8) void'(history.pop_back());
      foreach (history[i]) sum += history[i];
      count_loss = sum > SUM_LIMIT || sum < -SUM_LIMIT;
    end
    far_loss = was_locked && step_due;
    if (!was_locked) history.delete();
    loss_due = "";
    if (was_locked && !launch) begin
      if (far_loss) loss_due = "fll_far";
      else if (count_loss) loss_due = $sformatf("count sum over %0d windows", history.size());
      else if (dut.window_dead) loss_due = "divider watchdog";
    end

    // tracking
    raise     = hi_sync && !lo_sync;
    lower     = lo_sync && !hi_sync;
    speed_up  = raise && hold_hi == HOLD - 1 && holdoff == 0;
    slow_down = lower && hold_lo == HOLD - 1 && holdoff == 0;
    if (!enable || !raise) hold_hi = 0;
    else if (hold_hi != HOLD - 1) hold_hi++;
    if (!enable || !lower) hold_lo = 0;
    else if (hold_lo != HOLD - 1) hold_lo++;
    if (!enable) holdoff = 0;
    else if (holdoff != 0) holdoff--;
    if (!loading && enable && (speed_up || slow_down)) begin
      holdoff = HOLDOFF - 1;
      if (speed_up) begin
        if (model_track != 4'b0000) model_track = model_track >> 1;
        else if (model_code != 6'd0) begin
          model_code  = model_code - 1'b1;
          model_track = 4'b1111;
        end
      end else begin
        if (model_track != 4'b1111) model_track = {model_track[2:0], 1'b1};
        else if (model_code != 6'd63) begin
          model_code  = model_code + 1'b1;
          model_track = 4'b0000;
        end
      end
    end

    // fll_active is taken on both clock edges, and the synchroniser hands the sequencer the sample
    // of two rising edges before.
    quiet_samples[2] = quiet_samples[1];
    quiet_samples[1] = quiet_samples[0];
    quiet_samples[0] = rst_n && !fll_active && !active_fall ? quiet_samples[0] + 1 : 0;

    // two-flop synchronisers of the analog inputs
    far_rise_sync = rst_n && far_rise_meta;
    far_rise_meta = rst_n && logic_far;
    far_fall_sync = rst_n && far_fall_meta;
    far_fall_meta = rst_n && far_fall;
    hi_sync  = rst_n && hi_meta;
    hi_meta  = rst_n && win_hi;
    lo_sync  = rst_n && lo_meta;
    lo_meta  = rst_n && win_lo;
  end

  always @(negedge clk_logic) begin
    active_fall = rst_n && fll_active;
    far_fall = rst_n && logic_far;
  end

  // outputs after each edge
  function automatic void check_edge();
    bit locked_now = dut.locked;
    bit closing = loop_en && fll_en;
    bit locking = loop_en && pd_en && !locked_now;
    bit was_closing = was_loop_en && was_fll_en;
    bit was_locking = was_loop_en && was_pd_en && !was_locked;
    bit launched = start_edge == edges;
    bit entered = fll_en && (!was_fll_en || launched);
    bit timed_out = (was_closing || was_locking) && !loop_en && !launched;
    bit lost_now = dut.registers.lost;
    int quiet = quiet_samples[2];

    // reset, release and start
    if (since_release == 0 && bias_en) fail("bias_en high in reset");
    if (since_release >= 1 && !bias_en) fail($sformatf("bias_en low %0d edges after the release", since_release));
    if ((pd_en || fll_en) && !loop_en) fail("a pump is enabled with the loop open");
    if (fll_en && pd_en) both_pumps("at a clock edge");
    if (div_hold && (!closing || pd_en)) fail("div_hold high outside Close");
    if (locked_now && (!loop_en || !pd_en || fll_en)) fail("locked without the detector pump alone");
    if (starts == 0 && (!loop_en || pd_en || fll_en || div_hold)) fail("the sequence ran before a start");
    if (launched) begin
      if (start_preset && start_warm) check(loop_en && fll_en && !pd_en, "a warm preset start did not close on its edge");
      else check(!loop_en && !pd_en && !fll_en, "a start did not open the loop to precharge");
      check(!dut.locked && !dut.search_done && !dut.search_fail, "a start did not clear locked, search_done and search_fail");
    end

    // search results
    if (expect_fail) begin
      check(dut.search_fail && loop_en && !pd_en && !fll_en, $sformatf("no search_fail at code %0d", code));
      expect_fail = 0;
    end
    if (expect_close) begin
      check(loop_en && fll_en && !pd_en, "the search did not go on to Close");
      check(dut.search_done && dut.found == 6'(best_code),
            $sformatf("search_done %0d and FOUND %0d after a search that ended at %0d", dut.search_done, dut.found, best_code));
      expect_close = 0;
    end

    // Close entries, each with the divider held for two cycles. A step out of the far zone before
    // lock leaves the time-out running.
    if (loop_en && !was_loop_en) loop_rises++;
    if (entered) begin
      closes++;
      close_edge = edges;
      close_time = now();
      if (launched || !was_locking) begin
        timeout_edge = edges;
        timeout_missed = 0;
      end
      check(!pd_en, "pd_en high at a Close entry");
      check(div_hold, "the divider was not held at a Close entry");
      if (precharge_close && !launched)
        check(edges - start_edge == PRECHARGE_CYCLES,
              $sformatf("preset Close %0d cycles after the start, not %0d", edges - start_edge, PRECHARGE_CYCLES));
      precharge_close = 0;
    end
    if (div_hold && (!was_hold || entered)) begin
      hold_edge = edges;
      if (entered) holds++;
      else if (realign_due) begin
        realigns++;
        realign_edge = edges;
        realign_time = now();
        check(was_closing && closing && !pd_en, "the divider was held again outside Close");
      end else fail("div_hold rose without a Close entry or a kick before it");
    end else if (realign_due && !timed_out && !launched) begin
      fail($sformatf("no realignment after %0d synchronised samples of fll_active low following a kick", REALIGN_QUIET));
    end
    if (was_hold && !div_hold) begin
      hold_end_edge = edges;
      if (closing)
        check(edges - hold_edge == HOLD_CYCLES, $sformatf("the divider held for %0d cycles, not %0d", edges - hold_edge, HOLD_CYCLES));
    end
    if (div_hold && edges - hold_edge > HOLD_CYCLES - 1 && !entered) fail("the divider held for more than two cycles");

    // hand-over: the detector pump comes on as the helper pump goes off
    if (pd_en && !was_pd_en) begin
      pd_rises++;
      pd_edge = edges;
      pd_time = now();
      pd_offset = pll.fll.last_offset;
      check(was_fll_en && !fll_en, "the helper pump did not go off on the edge that turned the detector pump on");
      check(pd_due, $sformatf("pd_en rose %0d cycles after the release with %0d synchronised samples of fll_active low, %0d due",
                              edges - hold_end_edge, quiet, CLOSE_CYCLES));
      if (quiet_run < quiet_at_pd_min) quiet_at_pd_min = quiet_run;
      if (quiet_run < CLOSE_WAIT) short_quiet++;
      if (edges - close_edge < helper_cycles_min) helper_cycles_min = int'(edges - close_edge);
      if (edges - close_edge > helper_cycles_max) helper_cycles_max = int'(edges - close_edge);
    end else if (pd_due && !timed_out && !launched) begin
      fail($sformatf("no hand-over after %0d synchronised samples of fll_active low", CLOSE_CYCLES));
    end

    // back to Close from the hand-over on fll_far
    if (was_locking && entered && !launched) begin
      returns++;
      check(step_due, "the detector pump went off before lock without fll_far high for eight reference cycles");
    end else if (was_locking && step_due && !timed_out && !launched) begin
      fail("no return to Close after fll_far high for eight reference cycles");
    end

    // lock and its loss
    if (locked_now && !was_locked) begin
      locks++;
      lock_time = now();
      retried = 0;
      check(was_locking, "lock without the detector pump alone before it");
      check(settle_due && edges - pd_edge >= LOCK_CYCLES,
            $sformatf("lock %0d cycles after pd_en without 64 reference cycles of fll_far low", edges - pd_edge));
      if (far_quiet_run < 2 * LOCK_CYCLES) short_quiet++;
    end else if (was_locking && settle_due && !launched) begin
      fail("no lock after 64 reference cycles of fll_far low");
    end
    if (was_locked && !locked_now) windows_stop = edges;
    if (was_locked && !launched) begin
      if (!locked_now) begin
        losses++;
        loss_time = now();
        loss_vtune = vtune_at_edge;
        loss_cause = loss_due;
        if (loss_due == "") fail("loss of lock without a cause");
        check(loop_en && fll_en && !pd_en && div_hold, "a loss did not go back to Close with the divider held");
        check(lost_now, "a loss did not set lost");
      end else if (loss_due != "") fail($sformatf("no loss after its cause (%s)", loss_due));
    end
    if (lost_now && !was_lost && !(was_locked && !locked_now && !launched)) fail("lost set without a loss of lock");

    // Close and Lock time-out
    if (timed_out) begin
      timeouts++;
      timeout_time = now();
      windows_stop = edges;
      check(edges - timeout_edge == TIMEOUT_CYCLES,
            $sformatf("time-out %0d cycles after the Close entry, not %0d", edges - timeout_edge, TIMEOUT_CYCLES));
      if (retried) check(dut.search_fail && !fll_en && !pd_en, "a second time-out did not stop with search_fail");
      else begin
        retried = 1;
        model_code = FIRST_CODE;
        model_track = TWO_UNITS;
        begin_search(edges);
      end
    end
    if ((closing || locking) && edges - timeout_edge >= TIMEOUT_CYCLES && !timeout_missed) begin
      timeout_missed = 1;
      fail("no time-out 250 cycles after a Close entry");
    end

    // code and tracking bank against the prediction
    if ((code != model_code || track != model_track) && !code_reported) begin
      code_reported = 1;
      fail($sformatf("code %0d track %b where %0d %b was due", code, track, model_code, model_track));
    end
    if (was_locked && locked_now && (code != was_code || track != was_track)) begin
      steps++;
      step_trace = {step_trace, step_trace.len() ? " " : "", $sformatf("%0d/%0d", code, units(track))};
      if (step_edge >= 0 && edges - step_edge < step_gap_min) step_gap_min = int'(edges - step_edge);
      step_edge = edges;
      if (code != was_code) begin
        swaps++;
        swap_time = now();
        swap_text = $sformatf("%0d/%0d to %0d/%0d", was_code, units(was_track), code, units(track));
      end else if (swaps == 0) steps_before_swap++;
    end

    was_loop_en = loop_en;
    was_pd_en = pd_en;
    was_fll_en = fll_en;
    was_hold = div_hold;
    was_locked = locked_now;
    was_lost = lost_now;
    was_code = code;
    was_track = track;
  endfunction

  initial forever begin
    @(posedge clk_logic);
    #1;
    check_edge();
  end

  // The two pumps must never be on together, between clock edges too.
  function automatic void both_pumps(string when);
    overlaps++;
    fail($sformatf("fll_en and pd_en high together %s", when));
  endfunction

  always @(fll_en, pd_en) if (fll_en === 1'b1 && pd_en === 1'b1) both_pumps("on a change");

  // per reference cycle: fll_active, the phase, the hooks and the deadline
  always @(pll.cycle_done) begin
    real period;
    real moved;
    period = 1.0 / ref_hz;
    quiet_run = fll_active || div_hold ? 0 : quiet_run + 1;
    far_quiet_run = logic_far ? 0 : far_quiet_run + 1;

    if (was_locked && fll_active) active_in_lock++;
    if (was_locked && fll_far) far_in_lock++;
    if (div_hold) active_after_release = 0;
    else if (fll_en && fll_active) active_after_release++;
    vtune_at_edge = pll.lpf.vtune;
    if (phase_watch) begin
      moved = pll.error_deg - phase_ref;
      if (moved < 0.0) moved = -moved;
      if (moved > phase_peak) phase_peak = moved;
    end

    // A held VCO runs held_off_hz above 32 f_ref whatever the loop does: each cycle the offset hook
    // takes back the change of the cycle before, measured from the model's phase.
    if (held_off_hz != 0.0) vco_offset_hz += held_off_hz - (pll.error_deg - last_error_deg) / 360.0 / period;
    last_error_deg = pll.error_deg;
    if (offset_rate != 0.0) vco_offset_hz += offset_rate * period;
    if (temp_rate != 0.0) temperature += temp_rate * period;
    if (delay_rate != 0.0) begin
      div_extra_delay += delay_rate * period;
      if ((delay_rate > 0.0) == (div_extra_delay >= delay_end)) begin
        div_extra_delay = delay_end;
        delay_rate = 0.0;
      end
    end

    if (trace_fd)
      $fwrite(trace_fd, "%.9e,%0d,%0d,%.5f,%.2f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%.4e,%.3e\n", now(), code, units(track),
              pll.lpf.vtune, pll.error_deg, fll_active, fll_far, loop_en, fll_en, div_hold, pd_en, win_lo, win_hi,
              pll.fll.last_offset, vco_offset_hz);
    if (deadline > 0.0 && now() > deadline) unfinished($sformatf("still running at %.1f us", us(now())));
  end

  // ---------------------------------------------------------------------------------------------
  // Cases

  int found_low;
  int found_high;
  int preset_code;

  function automatic string search_text();
    return $sformatf("%0d coarse and %0d fine windows (code:error %s)", search_coarse, search_fine, search_trace);
  endfunction

  function automatic string window_text();
    string text = "";
    if (coarse_cycles) text = $sformatf(", coarse window %.2f us", real'(coarse_cycles) * 2.0e6 / ref_hz);
    if (fine_cycles) text = {text, $sformatf(", fine window %.2f us", real'(fine_cycles) * 2.0e6 / ref_hz)};
    return text;
  endfunction

  function automatic string outcome(logic [15:0] status);
    if (status[0]) return "locked";
    if (status[3]) return "search_fail";
    return "neither locked nor search_fail";
  endfunction

  function automatic bit found_ok(logic [15:0] found);
    return found >= 16'(found_low) && found <= 16'(found_high);
  endfunction

  task automatic expect_register(logic [2:0] address, logic [15:0] expected, string what);
    logic [15:0] reading;
    read_register(address, reading);
    check(reading == expected, $sformatf("%s reads %h, not %h", what, reading, expected));
  endtask

  task automatic wait_lock_windows(int count);
    int target = lock_windows + count;
    while (lock_windows < target) @(negedge clk_logic);
  endtask

  // Forces a loss of lock with a divider delay jump that puts div32 beyond the far zone, and takes
  // the jump back as soon as lost is seen.
  task automatic far_burst();
    logic [15:0] status;
    real at;
    real saved = div_extra_delay;
    div_extra_delay = saved + BURST_DELAY;
    wait_status(LOST, now() + 1.0e-6, at, status);
    div_extra_delay = saved;
    check(at >= 0.0, "no loss within 1 us of an fll_far burst");
  endtask

  // cold start to lock, also with the target between two codes (R3)
  task automatic cold_start();
    logic [15:0] status;
    logic [15:0] found;
    logic [15:0] reading;
    real at;
    real predicted = number("first_error");
    int settled;

    deadline = 70.0e-6;
    power_up();
    write_register(CTRL, START | (whole("warm") ? WARM : 8'h00));
    wait_status(LOCKED | SEARCH_FAIL, start_time + 45.0e-6, at, status);
    check(at >= 0.0 && status[0], "no lock");
    check(at - start_time <= 40.0e-6, "lock later than 40 us");
    check(timeouts == 0, $sformatf("the first Close timed out %s after start", elapsed(timeout_time, start_time)));
    check(status[3:1] == 3'b010, $sformatf("STATUS %b at lock", status[4:0]));
    read_register(FOUND, found);
    check(found_ok(found), $sformatf("FOUND %0d outside %0d..%0d", found, found_low, found_high));
    expect_register(CODE, {6'd0, TWO_UNITS, found[5:0]}, "CODE at lock");
    check(real'(first_error) - predicted <= 1.0 && predicted - real'(first_error) <= 1.0,
          $sformatf("first coarse error %0d, %.2f expected from the parameters", first_error, predicted));

    phase_ref = pll.error_deg;
    phase_watch = 1;
    wait_lock_windows(2);
    read_register(ERROR, reading);
    settled = int'($signed(reading));
    check(reading == 16'(last_error) && settled >= -1 && settled <= 1, $sformatf("ERROR %h in lock", reading));
    expect_register(STATUS, {11'd0, LOCKED | SEARCH_DONE}, "STATUS two windows after lock");
    check(phase_peak < SLIP_DEG, $sformatf("phase moved %.0f degrees in lock", phase_peak));
    report($sformatf("found %0d (%0d..%0d), locked %s after start, %s%s, first error %0d (%.1f expected), error in lock %0d",
                     found, found_low, found_high, elapsed(at, start_time), search_text(), window_text(), first_error,
                     predicted, settled));
  endtask

  // preset lock
  task automatic preset_lock();
    logic [15:0] status;
    real at;

    deadline = 20.0e-6;
    power_up();
    write_register(PRESET, 8'(preset_code));
    status_seen = 0;
    write_register(CTRL, START | USE_PRESET);
    expect_register(CODE, {6'd0, TWO_UNITS, 6'(preset_code)}, "CODE after a preset start");
    wait_status(LOCKED, start_time + 5.0e-6, at, status);
    check(at >= 0.0 && at - start_time <= 2.0e-6, $sformatf("lock %s after a preset start", elapsed(at, start_time)));
    phase_ref = pll.error_deg;
    phase_watch = 1;
    wait_time(6.0e-6);
    expect_register(STATUS, {11'd0, LOCKED}, "STATUS after a preset lock");
    expect_register(FOUND, 16'd0, "FOUND after a preset start");
    check(!status_seen[2] && search_windows == 0, "a preset start ran a search");
    check(losses == 0 && phase_peak < SLIP_DEG, "the preset lock did not hold");
    report($sformatf("code %0d, loop closed %s and locked %s after start, no search, FOUND 0, held 6 us",
                     preset_code, elapsed(close_time, start_time), elapsed(lock_time, start_time)));
  endtask

  // stale preset: time-out, then the search (S3)
  task automatic stale_preset();
    logic [15:0] status;
    logic [15:0] found;
    real at;

    deadline = 70.0e-6;
    power_up();
    write_register(PRESET, 8'(preset_code));
    write_register(CTRL, START | USE_PRESET);
    wait_status(LOCKED | SEARCH_FAIL, start_time + 60.0e-6, at, status);
    check(at >= 0.0, "neither lock nor search_fail");
    check(timeouts == 1, $sformatf("%0d time-outs", timeouts));
    check(search_windows > 0, "no search after the time-out");
    read_register(FOUND, found);
    if (status[0]) begin
      check(found_ok(found), $sformatf("FOUND %0d outside %0d..%0d", found, found_low, found_high));
      check(status[2], "locked without search_done");
    end
    report($sformatf("preset %0d: time-out %s after start, then %s, %s %s after start, FOUND %0d (%0d..%0d)",
                     preset_code, elapsed(timeout_time, start_time), search_text(), outcome(status),
                     elapsed(at, start_time), found, found_low, found_high));
  endtask

  // a search aimed outside the bank
  task automatic outside_range();
    logic [15:0] status;
    logic [15:0] reading;
    int edge_code = whole("edge_code");
    int windows_then;
    real at;

    deadline = 50.0e-6;
    power_up();
    write_register(CTRL, START);
    wait_status(SEARCH_FAIL | LOCKED, start_time + 40.0e-6, at, status);
    check(at >= 0.0 && status[4:0] == SEARCH_FAIL, $sformatf("STATUS %b, not search_fail", status[4:0]));
    check(search_windows <= COARSE_WINDOWS + FINE_WINDOWS, $sformatf("search_fail after %0d windows", search_windows));
    check(closes == 0, "the loop closed");
    read_register(CODE, reading);
    check(reading[5:0] == 6'(edge_code), $sformatf("stopped at code %0d, not %0d", reading[5:0], edge_code));
    windows_then = window_count;
    wait_time(3.0e-6);
    check(window_count == windows_then && loop_en && !fll_en && closes == 0, "the logic went on after search_fail");
    expect_register(STATUS, {11'd0, SEARCH_FAIL}, "STATUS 3 us after search_fail");
    report($sformatf("search_fail %s after start at code %0d, %s, loop closed %0d times",
                     elapsed(at, start_time), reading[5:0], search_text(), closes));
  endtask

  // the divider stops after a good search and the host restarts (R8)
  task automatic divider_stopped();
    logic [15:0] status;
    logic [15:0] found;
    logic [15:0] error_before;
    real at;
    real restart;
    int windows_then;
    int loops_then;

    deadline = 70.0e-6;
    cold_lock("no lock before the divider stops", at, status);
    read_register(FOUND, found);
    wait_time(1.0e-6);
    read_register(ERROR, error_before);
    div_stop = 1'b1;
    wait_time(0.2e-6);

    status_seen = 0;
    windows_then = window_count;
    loops_then = closes;
    write_register(CTRL, START);
    restart = start_time;
    wait_status(SEARCH_FAIL | LOCKED, restart + 5.0e-6, at, status);
    check(at >= 0.0 && status[3] && !status[0] && !status[2], $sformatf("STATUS %b after the restart", status[4:0]));
    check(at - restart <= 2.0e-6, $sformatf("search_fail %s after the restart", elapsed(at, restart)));
    wait_time(2.0e-6);
    check(!status_seen[0] && closes == loops_then, "the loop closed after the restart");
    check(window_count == windows_then, "a count window ended with the divider stopped");
    expect_register(CODE, {6'd0, TWO_UNITS, FIRST_CODE}, "CODE after the restart");
    expect_register(ERROR, error_before, "ERROR after the restart");
    expect_register(FOUND, found, "FOUND after the restart");
    read_register(STATUS, status);
    check((status[4:0] & ~LOST) == SEARCH_FAIL, $sformatf("STATUS %b 2 us after search_fail", status[4:0]));
    report($sformatf("first search found %0d, divider stopped, search_fail %s after the restart at code 32 with no count taken",
                     found, elapsed(at, restart)));
  endtask

  // VCO held 40 MHz off in lock (R4)
  task automatic vco_held_off();
    logic [15:0] status;
    real at;
    real held;

    deadline = 70.0e-6;
    tracked_preset_lock("no lock before the VCO is held off", at, status);
    wait_time(2.0e-6);
    held = now();
    held_off_hz = HELD_OFF_HZ;
    wait_status(LOST, held + LOSS_WAIT, at, status);
    check(at >= 0.0 && !status[0], $sformatf("STATUS %b with the VCO held 40 MHz off", status[4:0]));
    report($sformatf("lost %s after the VCO was held 40 MHz off (loss by %s), locked cleared",
                     elapsed(at, held), losses ? loss_cause : "nothing"));
  endtask

  // tracking steps and the overflow swap from code 31 to 32 (R1)
  task automatic tracking_carry();
    logic [15:0] status;
    real at;
    real ramp_start;

    deadline = 80.0e-6;
    tracked_preset_lock("no lock before the ramp", at, status);
    wait_time(1.0e-6);
    phase_ref = pll.error_deg;
    phase_watch = 1;
    status_seen = 0;
    ramp_start = now();
    offset_rate = number("offset_rate");
    while (swaps == 0 && now() < ramp_start + 40.0e-6) @(negedge clk_logic);
    offset_rate = 0.0;
    check(swaps == 1, "no overflow swap");
    wait_time(3.0e-6);
    read_register(STATUS, status);
    check(status[4:0] == LOCKED && !status_seen[1] && losses == 0, $sformatf("STATUS %b around the swap", status_seen[4:0]));
    check(steps_before_swap >= 1, "no single-unit step before the swap");
    check(swap_text == $sformatf("%0d/4 to %0d/0", preset_code, preset_code + 1), $sformatf("swap %s", swap_text));
    check(phase_peak < SLIP_DEG, $sformatf("phase moved %.0f degrees", phase_peak));
    report($sformatf("from %0d/2 through %s (code/units) at least %0d cycles apart, swap %s on one edge %s into the ramp, peak phase %.1f degrees, no loss",
                     preset_code, step_trace, step_gap_min, swap_text, elapsed(swap_time, ramp_start), phase_peak));
  endtask

  // the helper pump alone and then the detector pump alone on every kind of Close (R2, R22)
  task automatic helper_first();
    logic [15:0] status;
    logic [15:0] found;
    real at;

    deadline = 80.0e-6;
    cold_lock("no cold lock", at, status);
    wait_time(1.0e-6);
    far_burst();
    wait_status(LOCKED, now() + 3.0e-6, at, status);
    check(at >= 0.0, "no relock after a loss");
    read_register(FOUND, found);
    write_register(PRESET, found[7:0]);
    write_register(CTRL, START | USE_PRESET);
    wait_status(LOCKED, start_time + 3.0e-6, at, status);
    check(at >= 0.0, "no preset lock");
    wait_time(1.0e-6);
    write_register(CTRL, START | USE_PRESET | WARM);
    wait_status(LOCKED, start_time + 3.0e-6, at, status);
    check(at >= 0.0, "no warm preset lock");
    wait_time(1.0e-6);
    check(closes == 4 && pd_rises == 4 && locks == 4, $sformatf("%0d Closes, %0d pd_en rises, %0d locks", closes, pd_rises, locks));
    check(holds == 4 && overlaps == 0, $sformatf("%0d divider holds and %0d overlaps of the pumps", holds, overlaps));
    report($sformatf("%0d Closes (search, loss, preset, warm preset), each with the divider held and the helper pump alone, hand-over %0d to %0d logic cycles into Close after at least %0d reference cycles of fll_active low from the release, %0d hand-overs or locks with a shorter run than their rule in reference cycles",
                     closes, helper_cycles_min, helper_cycles_max, quiet_at_pd_min, short_quiet));
  endtask

  // divider delay drift from the outermost lock point (S1)
  task automatic divider_drift();
    logic [15:0] status;
    real at;
    real drift = number("drift_s");
    real offset_before;
    int active_then;

    deadline = 40.0e-6;
    power_up();
    write_register(PRESET, 8'(preset_code));
    write_register(CTRL, START | USE_PRESET | WARM);
    wait_status(LOCKED, start_time + 3.0e-6, at, status);
    check(at >= 0.0 && at - start_time <= 2.0e-6, "no lock within 2 us of a warm preset start");
    wait_time(1.0e-6);

    // The loop may settle on any lock point, so the divider delay is stepped to bring the one it
    // holds to the zone's edge. The step moves only div32, never the sampled phase.
    div_extra_delay += number("div32_offset_s") - pll.fll.last_offset;
    wait_time(0.2e-6);
    offset_before = pll.fll.last_offset;
    check(!fll_active, "fll_active high at the starting lock point");
    phase_ref = pll.error_deg;
    phase_watch = 1;
    status_seen = 0;
    active_then = active_in_lock;
    delay_end = div_extra_delay + drift;
    delay_rate = drift / 6.0e-6;
    wait_time(18.0e-6);
    read_register(STATUS, status);
    check(status[4:0] == LOCKED && !status_seen[1] && losses == 0, $sformatf("STATUS %b during the drift", status_seen[4:0]));
    check(far_in_lock == 0, "fll_far rose during the drift");
    check(active_in_lock > active_then, "the drift did not take div32 out of the acquisition zone");
    check(phase_peak < SLIP_DEG, $sformatf("phase moved %.0f degrees", phase_peak));
    report($sformatf("locked at div32 %.0f ps, drifted %.0f ps in 6 us to %.0f ps, fll_active high for %0d reference cycles, no loss over 18 us",
                     offset_before * 1e12, drift * 1e12, pll.fll.last_offset * 1e12, active_in_lock - active_then));
  endtask

  // five tracking steps, a loss and a relock with CODE kept (R19)
  task automatic relock_after_loss();
    logic [15:0] status;
    logic [15:0] kept;
    logic [15:0] after;
    real at;
    int windows_then;
    int loops_then;

    deadline = 90.0e-6;
    tracked_preset_lock("no lock before the ramp", at, status);
    wait_time(1.0e-6);
    temp_rate = number("temp_rate");
    while (steps < 5 && now() < deadline - 10.0e-6) @(negedge clk_logic);
    temp_rate = 0.0;
    check(steps == 5 && swaps == 1, $sformatf("%0d tracking steps with %0d swaps", steps, swaps));
    wait_time(1.0e-6);
    read_register(CODE, kept);
    windows_then = search_windows;
    loops_then = loop_rises;
    status_seen = 0;
    far_burst();
    wait_status(LOCKED, loss_time + 3.0e-6, at, status);
    check(at >= 0.0 && lock_time - loss_time <= 2.0e-6, $sformatf("relock %s after the loss", elapsed(lock_time, loss_time)));
    read_register(CODE, after);
    check(after == kept, $sformatf("CODE %h after the relock, %h before the loss", after, kept));
    check(search_windows == windows_then && loop_rises == loops_then && timeouts == 0, "the relock ran a search");
    check(!status_seen[2], "search_done during the relock");
    check(status[4:0] == (LOCKED | LOST), $sformatf("STATUS %b after the relock", status[4:0]));
    report($sformatf("tracking from %0d/2 units through %s (code/units) up to %.0f degC, loss by %s, relocked %s later with code %0d and %0d units kept, no search",
                     preset_code, step_trace, temperature, loss_cause, elapsed(lock_time, loss_time), after[5:0],
                     units(after[9:6])));
  endtask

  // VCO held 40 MHz off in lock with fll_far hidden from the logic, so that only the count sum can
  // see the loss (R4)
  task automatic count_loss();
    logic [15:0] status;
    real at;
    real held;
    int far_then;
    int windows_then;

    deadline = 70.0e-6;
    power_up();
    write_register(PRESET, 8'(preset_code));
    write_register(CTRL, START | USE_PRESET);
    wait_status(LOCKED, start_time + 3.0e-6, at, status);
    check(at >= 0.0, "no lock before the VCO is held off");
    wait_lock_windows(1);
    far_hidden = 1'b1;
    held = now();
    far_then = far_in_lock;
    windows_then = lock_windows;
    lock_errors = "";
    held_off_hz = HELD_OFF_HZ;
    wait_status(LOST, held + LOSS_WAIT, at, status);
    check(at >= 0.0 && !status[0], $sformatf("STATUS %b with the VCO held 40 MHz off", status[4:0]));
    check(loss_cause.substr(0, 8) == "count sum", $sformatf("loss by %s, not by the count sum", losses ? loss_cause : "nothing"));
    report($sformatf("lost %s after the VCO was held 40 MHz off with fll_far hidden (high in %0d reference cycles), loss by %s, window errors %s",
                     elapsed(at, held), far_in_lock - far_then, loss_cause, lock_errors));
  endtask

  // fll_far at every hand-over before lock: each goes back to Close with the divider held, and the
  // time-out still falls 2.5 us after the first Close
  task automatic locking_far();
    logic [15:0] status;
    real at;
    real saved;
    real first_close;
    int held_then;

    deadline = 70.0e-6;
    power_up();
    write_register(PRESET, 8'(preset_code));
    status_seen = 0;
    write_register(CTRL, START | USE_PRESET);
    saved = div_extra_delay;
    while (timeouts == 0 && now() < start_time + 5.0e-6) begin
      int rises = pd_rises;
      int back = returns;
      while (pd_rises == rises && timeouts == 0 && now() < start_time + 5.0e-6) @(negedge clk_logic);
      if (pd_rises == rises) break;
      div_extra_delay = saved + BURST_DELAY;
      while (returns == back && timeouts == 0 && now() < start_time + 5.0e-6) @(negedge clk_logic);
      div_extra_delay = saved;
    end
    first_close = close_time;
    held_then = holds;
    check(returns >= 2, $sformatf("%0d returns to Close before the time-out", returns));
    check(timeouts == 1, $sformatf("%0d time-outs", timeouts));
    check(locks == 0 && losses == 0 && !status_seen[1], "lock or lost before the time-out");
    check(holds == returns + 1, $sformatf("%0d divider holds for %0d returns to Close", holds, returns));
    wait_status(LOCKED, start_time + 45.0e-6, at, status);
    check(at >= 0.0 && status[4:0] == (LOCKED | SEARCH_DONE), $sformatf("STATUS %b after the search", status[4:0]));
    report($sformatf("%0d hand-overs sent back to Close by fll_far with the divider held each time, time-out %s after start, then %s, locked %s after start",
                     returns, elapsed(timeout_time, start_time), search_text(), elapsed(at, start_time)));
  endtask

  // The first helper comparison after the divider is released: where div32 landed.
  task automatic await_landing(output real landing, output int waited);
    real previous;
    @(negedge div_hold);
    previous = pll.fll.last_offset;
    for (waited = 0; waited < 8 && pll.fll.last_offset == previous; waited++) @(pll.cycle_done);
    check(pll.fll.last_offset != previous, "no helper comparison within 8 reference cycles of the release");
    landing = pll.fll.last_offset;
  endtask

  // a warm preset start, up to the first comparison after the divider's release
  task automatic warm_preset_landing(output real landing, output int waited);
    power_up();
    write_register(PRESET, 8'(preset_code));
    status_seen = 0;
    write_register(CTRL, START | USE_PRESET | WARM);
    await_landing(landing, waited);
  endtask

  // VCO offset (Hz) that moves div32 by drift (s) against ref_clk in the given reference cycles
  function automatic real drift_offset(real drift, real cycles);
    return -drift / cycles * N * ref_hz * ref_hz;
  endfunction

  // A lock point 30 ps outside the acquisition zone's edge: the detector pump alone locks there (R22).
  // Where div32 lands after the release depends on the VCO phase at that moment, so the frequency
  // error that carries it into the lock point's basin by the hand-over is set once it has landed.
  task automatic outside_edge();
    logic [15:0] status;
    real at;
    real edge_s = number("zone_edge_s");
    real outside_s = number("div32_offset_s") - edge_s;
    real period = 1.0 / (N * ref_hz);
    real basin_s = edge_s + outside_s - period / 2.0;
    real landing;
    int waited;
    int active_then;
    int cycles_then;

    deadline = 30.0e-6;
    // the hand-over comes about SYNC_CYCLES + CLOSE_CYCLES + 1 logic cycles after the release
    warm_preset_landing(landing, waited);
    vco_offset_hz = drift_offset((basin_s + edge_s) / 2.0 - landing, 2.0 * (SYNC_CYCLES + CLOSE_CYCLES + 1) - waited);
    wait_status(LOCKED, start_time + 3.0e-6, at, status);
    check(at >= 0.0 && at - start_time <= 2.0e-6, $sformatf("lock %s after a warm preset start", elapsed(at, start_time)));
    check(timeouts == 0 && returns == 0 && realigns == 0,
          $sformatf("%0d time-outs, %0d returns to Close and %0d realignments", timeouts, returns, realigns));
    check(pd_offset > basin_s && pd_offset < edge_s,
          $sformatf("div32 at %.0f ps at the hand-over, outside the lock point's basin in the zone", pd_offset * 1e12));
    phase_ref = pll.error_deg;
    phase_watch = 1;
    active_then = active_in_lock;
    cycles_then = int'(pll.cycle);
    wait_time(4.0e-6);
    read_register(STATUS, status);
    check(status[4:0] == LOCKED && !status_seen[1] && losses == 0, $sformatf("STATUS %b after the lock", status_seen[4:0]));
    check(phase_peak < SLIP_DEG, $sformatf("phase moved %.0f degrees in lock", phase_peak));
    check(pll.fll.last_offset > edge_s, $sformatf("locked at div32 %.0f ps, inside the zone, so the lock point outside was never met",
                                                  pll.fll.last_offset * 1e12));
    report($sformatf("lock point %.0f ps outside the %.0f ps edge, div32 landed at %.0f ps and a %.2f MHz error took it to %.0f ps at the hand-over, hand-over %s and lock %s after start, held 4 us at div32 %.0f ps with fll_active high in %0d of %0d reference cycles",
                     outside_s * 1e12, edge_s * 1e12, landing * 1e12, vco_offset_hz / 1e6, pd_offset * 1e12,
                     elapsed(pd_time, start_time), elapsed(at, start_time),
                     pll.fll.last_offset * 1e12, active_in_lock - active_then, int'(pll.cycle) - cycles_then));
  endtask

  // One kick at the zone's edge: once div32 has landed, a frequency error carries it to the upper edge
  // and stops at the first comparison outside. The helper kicks once, the divider is held again when
  // fll_active has stayed low for REALIGN_QUIET cycles, and the full close wait runs from the new landing.
  task automatic edge_realign();
    logic [15:0] status;
    real at;
    real edge_s = number("zone_edge_s");
    real landing;
    real again;
    real kick_time;
    real error_hz;
    int waited;

    deadline = 30.0e-6;
    warm_preset_landing(landing, waited);
    // the flag still shows the hold until the comparison has ended
    while (fll_active && now() < start_time + 1.0e-6) @(pll.cycle_done);
    error_hz = drift_offset(edge_s - landing, EDGE_CYCLES);
    vco_offset_hz = error_hz;
    while (!fll_active && now() < start_time + 1.0e-6) @(pll.cycle_done);
    kick_time = now();
    vco_offset_hz = 0.0;
    check(fll_active, "div32 never reached the zone's edge");
    while (realigns == 0 && now() < kick_time + 0.5e-6) @(negedge clk_logic);
    check(realigns == 1, "no realignment within 0.5 us of the kick");
    again = landing;
    if (realigns == 1) await_landing(again, waited);
    wait_status(LOCKED, start_time + 3.0e-6, at, status);
    check(at >= 0.0 && at - start_time <= 2.0e-6, $sformatf("lock %s after a warm preset start", elapsed(at, start_time)));
    wait_time(1.0e-6);
    check(closes == 1 && holds == 1 && realigns == 1 && pd_rises == 1 && locks == 1,
          $sformatf("%0d Closes, %0d holds at entry, %0d realignments, %0d pd_en rises, %0d locks", closes, holds, realigns,
                    pd_rises, locks));
    check(timeouts == 0 && returns == 0 && losses == 0 && overlaps == 0,
          $sformatf("%0d time-outs, %0d returns, %0d losses, %0d overlaps of the pumps", timeouts, returns, losses, overlaps));
    check(realign_gap == REALIGN_QUIET,
          $sformatf("div_hold again %0d cycles after fll_active was last seen high, not %0d", realign_gap, REALIGN_QUIET));
    check(realign_time > kick_time && pd_time > realign_time, "the realignment did not fall between the kick and the hand-over");
    check(pd_edge - realign_edge >= HOLD_CYCLES + SYNC_CYCLES + CLOSE_CYCLES && short_quiet == 0,
          $sformatf("hand-over %0d cycles after the realignment with a quiet run of %0d reference cycles", pd_edge - realign_edge,
                    quiet_at_pd_min));
    check(active_after_release <= 2, $sformatf("fll_active high in %0d reference cycles after the realignment", active_after_release));
    report($sformatf("div32 landed at %.0f ps, a %.1f MHz error took it to the %.0f ps edge, kick %s after start, divider held again %s after it (%0d logic cycles after fll_active was last high) and landed at %.0f ps, hand-over %0d logic cycles later after %0d reference cycles of fll_active low, lock %s after start",
                     landing * 1e12, error_hz / 1e6, edge_s * 1e12, elapsed(kick_time, start_time),
                     elapsed(realign_time, kick_time), realign_gap, again * 1e12, pd_edge - realign_edge, quiet_at_pd_min,
                     elapsed(lock_time, start_time)));
  endtask

  // The divider skips some 13 VCO cycles in lock: loss by fll_far, then Close with the divider held
  // and CODE and vtune kept, and lock again within 2 us with no search.
  task automatic realigned_relock();
    logic [15:0] status;
    logic [15:0] kept;
    logic [15:0] after;
    real at;
    real vtune_before;
    real vtune_close;
    int held_then;
    int windows_then;
    int loops_then;

    deadline = 30.0e-6;
    power_up();
    write_register(PRESET, 8'(preset_code));
    write_register(CTRL, START | USE_PRESET);
    wait_status(LOCKED, start_time + 3.0e-6, at, status);
    check(at >= 0.0, "no lock before the divider skips");
    wait_time(2.0e-6);
    read_register(CODE, kept);
    vtune_before = vtune_at_edge;
    held_then = holds;
    windows_then = search_windows;
    loops_then = loop_rises;
    status_seen = 0;

    div_stop = 1'b1;
    #(SKIP_TIME * 1.0e12);
    div_stop = 1'b0;
    wait_status(LOST, now() + 1.0e-6, at, status);
    check(at >= 0.0 && loss_cause == "fll_far", $sformatf("loss by %s after the divider skipped", losses ? loss_cause : "nothing"));
    vtune_close = loss_vtune;
    wait_status(LOCKED, loss_time + 3.0e-6, at, status);
    check(at >= 0.0 && lock_time - loss_time <= 2.0e-6, $sformatf("relock %s after the loss", elapsed(lock_time, loss_time)));
    read_register(CODE, after);
    check(after == kept, $sformatf("CODE %h after the relock, %h before the loss", after, kept));
    check(holds == held_then + 1, $sformatf("%0d divider holds in the relock", holds - held_then));
    check(search_windows == windows_then && loop_rises == loops_then && timeouts == 0 && returns == 0, "the relock ran a search or opened the loop");
    check(!status_seen[2], "search_done during the relock");
    check(status[4:0] == (LOCKED | LOST), $sformatf("STATUS %b after the relock", status[4:0]));
    // The helper's flag stays high from the hold to the first comparison after the release, and
    // then the first div32 edge must have landed inside the zone.
    check(active_after_release <= 2, $sformatf("fll_active high in %0d reference cycles after the release", active_after_release));
    wait_time(2.0e-6);
    check(vtune_close - vtune_before < 0.005 && vtune_before - vtune_close < 0.005,
          $sformatf("vtune %.4f V at the Close, %.4f V before the loss", vtune_close, vtune_before));
    check(vtune_at_edge - vtune_before < 0.005 && vtune_before - vtune_at_edge < 0.005,
          $sformatf("vtune %.4f V 2 us after the relock, %.4f V before the loss", vtune_at_edge, vtune_before));
    report($sformatf("divider skipped %.1f ns, loss by %s, divider held, fll_active high in %0d reference cycles after the release, hand-over %s and lock %s after the loss with code %0d and %0d units kept, vtune %.4f V before, %.4f V at the Close and %.4f V after, no search",
                     SKIP_TIME * 1e9, loss_cause, active_after_release, elapsed(pd_time, loss_time), elapsed(lock_time, loss_time),
                     after[5:0], units(after[9:6]), vtune_before, vtune_close, vtune_at_edge));
  endtask

  // registers
  task automatic registers();
    logic [15:0] status;
    logic [15:0] reading;
    logic [15:0] found;
    real at;
    int read_backs = 0;
    logic [7:0] ctrl_values[7] = '{8'h02, 8'h04, 8'h08, 8'h0e, 8'hf0, 8'hfe, 8'h00};
    logic [7:0] preset_values[6] = '{8'h3f, 8'h2a, 8'h15, 8'hff, 8'hc0, 8'h00};

    deadline = 80.0e-6;

    // writes on the first two edges after the release are ignored
    rst_n = 1'b0;
    repeat (4) @(posedge clk_logic);
    @(negedge clk_logic);
    rst_n = 1'b1;
    reg_write = 1'b1;
    reg_addr = PRESET;
    reg_wdata = 8'h15;
    @(negedge clk_logic);
    reg_addr = CTRL;
    reg_wdata = START | USE_PRESET | WARM | TRACK_EN;
    @(negedge clk_logic);
    reg_write = 1'b0;
    repeat (40) @(negedge clk_logic);
    check(loop_en && !fll_en, "a start on the second edge after the release ran");
    for (int address = 0; address < 8; address++)
      expect_register(3'(address), address == CODE ? {6'd0, TWO_UNITS, FIRST_CODE} : 16'd0,
                      $sformatf("register %0d after reset", address));

    // the third edge is taken
    rst_n = 1'b0;
    repeat (4) @(posedge clk_logic);
    @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (2) @(posedge clk_logic);
    @(negedge clk_logic);
    reg_write = 1'b1;
    reg_addr = PRESET;
    reg_wdata = 8'h2d;
    @(negedge clk_logic);
    reg_write = 1'b0;
    expect_register(PRESET, 16'h002d, "PRESET written on the third edge");

    // read-back, and writes to the read-only registers
    foreach (ctrl_values[i]) begin
      write_register(CTRL, ctrl_values[i]);
      expect_register(CTRL, {8'd0, ctrl_values[i] & 8'h0e}, $sformatf("CTRL after %h", ctrl_values[i]));
      read_backs++;
    end
    foreach (preset_values[i]) begin
      write_register(PRESET, preset_values[i]);
      expect_register(PRESET, {8'd0, preset_values[i] & 8'h3f}, $sformatf("PRESET after %h", preset_values[i]));
      read_backs++;
    end
    for (int address = 2; address < 8; address++) write_register(3'(address), 8'hff);
    expect_register(FOUND, 16'd0, "FOUND after a write");
    expect_register(CODE, {6'd0, TWO_UNITS, FIRST_CODE}, "CODE after a write");
    expect_register(STATUS, 16'd0, "STATUS after a write");
    expect_register(ERROR, 16'd0, "ERROR after a write");
    check(starts == 0 && loop_en && !fll_en, "a register write started the sequence");

    // ERROR after every window, sign-extended, through a cold start and two monitor windows
    write_register(CTRL, START);
    do begin
      read_register(ERROR, reading);
      check(reading == 16'(last_error), $sformatf("ERROR %h after a window of error %0d", reading, last_error));
    end while (lock_windows < 2 && now() < start_time + 60.0e-6);
    check(lock_windows >= 2, "no monitor windows in lock");
    check(negative_seen, "no negative error to check the sign extension with");
    read_register(FOUND, found);

    // lost is sticky and cleared only by writing one to it
    far_burst();
    wait_status(LOCKED, now() + 3.0e-6, at, status);
    check(status[4:0] == (LOCKED | LOST | SEARCH_DONE), $sformatf("STATUS %b after a relock", status[4:0]));
    write_register(STATUS, 8'hfd);
    expect_register(STATUS, {11'd0, LOCKED | LOST | SEARCH_DONE}, "STATUS after writing 0 to lost");
    write_register(STATUS, 8'h02);
    expect_register(STATUS, {11'd0, LOCKED | SEARCH_DONE}, "STATUS after writing 1 to lost");
    far_burst();
    write_register(PRESET, found[7:0]);
    write_register(CTRL, START | USE_PRESET);
    expect_register(STATUS, {11'd0, LOST}, "STATUS after a start with lost set");
    wait_status(LOCKED, start_time + 3.0e-6, at, status);
    write_register(STATUS, 8'h02);
    expect_register(STATUS, {11'd0, LOCKED}, "STATUS after clearing lost");
    report($sformatf("reset values, writes ignored on edges 1 and 2 after the release and taken on edge 3, %0d read-backs, ERROR checked after %0d windows with sign extension, lost cleared only by writing one",
                     read_backs, window_count));
  endtask

  // ---------------------------------------------------------------------------------------------

  initial begin
    name = text_arg("case");
    load(text_arg("params"));
    ref_hz = number_or("ref_hz", 200.0e6);
    vdd = value("vdd");
    temperature = number_or("temp", value("temp", 1));
    found_low = whole("found_low", -1);
    found_high = whole("found_high", -1);
    preset_code = whole("preset", -1);

    if (given("trace")) begin
      trace_fd = $fopen(text_arg("trace"), "w");
      if (trace_fd == 0) $fatal(1, "logic_tb: cannot write %s", text_arg("trace"));
      $fwrite(trace_fd, "time_s,code,units,vtune,error_deg,fll_active,fll_far,loop_en,fll_en,div_hold,pd_en,win_lo,win_hi,div32_offset_s,vco_offset_hz\n");
    end

    #1;
    pll.init(1.0 / ref_hz, longint'(64.0 * 200.0e-6 * ref_hz));
    if (given("div32_offset_s")) begin
      div_extra_delay = number("extra_delay_s");
      pll.start_in_lock(number("phase_deg"), number("div32_offset_s"), number("vtune"), number("vtune"), 1'b1);
    end else pll.start_state(number_or("phase_deg", 0.0), whole("div_state"), -1.0, -1.0, 1'b0);

    fork
      reference();
    join_none
    case (name)
      "cold_start_slow", "cold_start_fast", "between_codes": cold_start();
      "preset_lock": preset_lock();
      "stale_preset": stale_preset();
      "above_range", "below_range": outside_range();
      "divider_stopped": divider_stopped();
      "vco_held_off": vco_held_off();
      "count_loss": count_loss();
      "locking_far": locking_far();
      "outside_edge": outside_edge();
      "edge_realign": edge_realign();
      "realigned_relock": realigned_relock();
      "tracking_carry": tracking_carry();
      "helper_first": helper_first();
      "divider_drift": divider_drift();
      "relock_after_loss": relock_after_loss();
      "registers": registers();
      default: $fatal(1, "logic_tb: no case %s", name);
    endcase
  end

endmodule
