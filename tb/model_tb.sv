// Scenario testbench: the loop model around embrix_logic, one scenario a run, chosen by plusargs.
// Every reference cycle goes to a CSV record, and the run ends with "summary NAME = VALUE" lines.
module model_tb;
  import model_params::*;

  parameter int CLOSE_WAIT = 80;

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
  logic [5:0]  code;
  logic [3:0]  track;
  logic        en;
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

  logic        rst_n = 1'b0;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr = 3'd4;
  logic [7:0]  reg_wdata = 8'd0;
  logic [15:0] reg_rdata;
  logic [5:0]  logic_code;
  logic [3:0]  logic_track;
  logic        logic_bias_en;
  logic        logic_loop_en;
  logic        logic_pd_en;
  logic        logic_fll_en;
  logic        logic_div_hold;

  // constant levels for the in-lock and open-loop scenarios
  logic        use_levels = 1'b0;
  logic [5:0]  level_code = 6'd32;
  logic [3:0]  level_track = 4'b0011;
  logic        level_loop_en = 1'b1;
  logic        level_pd_en = 1'b1;
  logic        level_fll_en = 1'b0;
  logic        level_div_hold = 1'b0;
  logic        keep_divider = 1'b0;

  assign code    = use_levels ? level_code : logic_code;
  assign track   = use_levels ? level_track : logic_track;
  assign en      = use_levels ? 1'b1 : logic_bias_en;
  assign loop_en = use_levels ? level_loop_en : logic_loop_en;
  assign pd_en   = use_levels ? level_pd_en : logic_pd_en;
  assign fll_en  = use_levels ? level_fll_en : logic_fll_en;
  // A run that starts in lock at a chosen lock point (the ramp) keeps the logic's divider hold from the
  // model, which would otherwise realign div32 at the Close that follows the start.
  assign div_hold = use_levels ? level_div_hold : logic_div_hold && !keep_divider;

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
      .en             (en),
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
      .CLOSE_WAIT(CLOSE_WAIT)
  ) logic_block (
      .clk       (clk_logic),
      .rst_n     (rst_n),
      .div128    (div128),
      .fll_active(fll_active),
      .fll_far   (fll_far),
      .win_lo    (win_lo),
      .win_hi    (win_hi),
      .reg_write (reg_write),
      .reg_addr  (reg_addr),
      .reg_wdata (reg_wdata),
      .reg_rdata (reg_rdata),
      .code      (logic_code),
      .track     (logic_track),
      .bias_en   (logic_bias_en),
      .loop_en   (logic_loop_en),
      .pd_en     (logic_pd_en),
      .fll_en    (logic_fll_en),
      .div_hold  (logic_div_hold)
  );

  // scenario
  string   mode;
  string   record_path;
  real     ref_hz;
  longint  cycles;
  longint  after_lock;
  int      record_every;
  real     step_s;
  longint  step_cycle;
  real     ramp_time[$];
  real     ramp_temp[$];
  real     offset_at;
  real     offset_hz;
  real     stop_at;
  string   start_at;
  logic    on_close;
  real     hold_at;
  longint  hold_cycles;

  // results
  int      record_fd;
  real     start_time = -1.0;
  real     locked_time = -1.0;
  int      lock_drops = 0;
  logic    was_locked = 1'b0;
  logic [15:0] status = 16'd0;
  real     first_edge_phase;
  real     first_edge_time;
  real     helper_before = 0.0;

  function automatic string text_arg(string name, string fallback);
    string text;
    if ($value$plusargs({name, "=%s"}, text)) return text;
    if (fallback == "") $fatal(1, "model_tb: +%s= is required", name);
    return fallback;
  endfunction

  function automatic real real_arg(string name, real fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!value_ok(text)) $fatal(1, "model_tb: +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  function automatic longint int_arg(string name, longint fallback);
    real x = real_arg(name, real'(fallback));
    if (x != $floor(x)) $fatal(1, "model_tb: +%s must be a whole number", name);
    return longint'(x);
  endfunction

  // +ramp=t0:T0,t1:T1,... in seconds and degC, piecewise linear, held beyond its ends
  function automatic void parse_ramp(string text);
    string field = "";
    real pair[$];
    for (int i = 0; i <= text.len(); i++) begin
      if (i == text.len() || text.getc(i) == "," || text.getc(i) == ":") begin
        if (!value_ok(field)) $fatal(1, "model_tb: +ramp holds %s", field);
        pair.push_back(field.atoreal());
        field = "";
      end else begin
        field = {field, string'(text.getc(i))};
      end
    end
    if (pair.size() < 2 || pair.size() % 2 != 0) $fatal(1, "model_tb: +ramp needs time:temperature pairs");
    for (int k = 0; k < pair.size(); k += 2) begin
      if (k > 0 && pair[k] <= pair[k-2]) $fatal(1, "model_tb: +ramp times must ascend");
      ramp_time.push_back(pair[k]);
      ramp_temp.push_back(pair[k+1]);
    end
  endfunction

  function automatic real ramp_at(real time_s);
    int k = 0;
    if (time_s <= ramp_time[0]) return ramp_temp[0];
    if (time_s >= ramp_time[ramp_time.size()-1]) return ramp_temp[ramp_temp.size()-1];
    while (time_s > ramp_time[k+1]) k++;
    return ramp_temp[k] + (ramp_temp[k+1] - ramp_temp[k]) * (time_s - ramp_time[k]) / (ramp_time[k+1] - ramp_time[k]);
  endfunction

  // $realtime is truncated to whole time units inside an expression (Verilator 5.046), so it is
  // copied into a real first.
  function automatic real now();
    real time_ps;
    time_ps = $realtime;
    return time_ps * 1.0e-12;
  endfunction

  task automatic write_register(logic [2:0] address, logic [7:0] data);
    @(negedge clk_logic);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(posedge clk_logic);
    if (address == 3'd0 && data[0]) start_time = now();
    @(negedge clk_logic);
    reg_write = 1'b0;
    reg_addr  = 3'd4;
  endtask

  // reference source: a square wave, moved late by step_s from edge step_cycle on
  localparam real FIRST_EDGE = 2.0e-9;

  task automatic reference();
    real period = 1.0 / ref_hz;
    for (longint k = 0;; k++) begin
      real edge_at = FIRST_EDGE + real'(k) * period + ((step_cycle >= 0 && k >= step_cycle) ? step_s : 0.0);
      #((edge_at - now()) * 1.0e12);
      ref_in = 1'b1;
      #(period * 0.5e12);
      ref_in = 1'b0;
    end
  endtask

  // div_hold from the testbench in the levels scenarios, high for hold_cycles logic cycles
  task automatic hold_pulse();
    #((hold_at - now()) * 1.0e12);
    @(posedge clk_logic);
    level_div_hold = 1'b1;
    repeat (hold_cycles) @(posedge clk_logic);
    level_div_hold = 1'b0;
  endtask

  task automatic start_up();
    logic [7:0] control;
    repeat (4) @(posedge clk_logic);
    @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (2) @(posedge clk_logic);
    control = {4'd0, logic'(int_arg("track_en", 0)), logic'(int_arg("warm", 0)), logic'(mode == "preset"), 1'b1};
    if (mode == "preset") write_register(3'd1, 8'(int_arg("preset_code", int'(value("code_ref")))));
    write_register(3'd0, control);
  endtask

  // per reference cycle
  always @(pll.cycle_done) begin
    real now_s;
    now_s = now();
    if (reg_addr == 3'd4) status = reg_rdata;

    if (pll.cycle == 0) begin
      first_edge_phase = pll.error_deg;
      first_edge_time = now_s;
    end
    if (ramp_time.size() > 0) temperature = ramp_at(now_s);
    if (offset_at >= 0.0 && now_s >= offset_at) vco_offset_hz = offset_hz;
    if (stop_at >= 0.0 && now_s >= stop_at) div_stop = 1'b1;

    if (status[0] && locked_time < 0.0) locked_time = now_s;
    if (was_locked && !status[0]) lock_drops++;
    was_locked = status[0];

    if (pll.cycle % record_every == 0)
      $fwrite(record_fd, "%0d,%.12e,%.6f,%.6f,%.7f,%.7f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%.4f,%.6e,%.6e,%0d,%0d,%0d\n",
              pll.cycle, now_s, pll.sampled_deg, pll.error_deg, pll.lpf.vtune, pll.lpf.vzero, code,
              pll.vco.units(track), fll_active, fll_far, pd_en, fll_en, loop_en, status[0], status[1],
              temperature, pll.fll.last_offset, pll.helper_charge - helper_before, win_lo, win_hi, pll.div_rst);
    helper_before = pll.helper_charge;
    if (pll.cycle % 1000 == 0) $fflush(record_fd);

    if (pll.cycle + 1 >= cycles || (after_lock > 0 && locked_time >= 0.0 && now_s >= locked_time + real'(after_lock) / ref_hz))
      finish(now_s);
  end

  function automatic void finish(real now_s);
    real cycles_run = (pll.error_deg - first_edge_phase) / 360.0 + 32.0 * real'(pll.cycle);
    $fclose(record_fd);
    $display("summary cycles = %0d", pll.cycle + 1);
    $display("summary steps = %0d", pll.steps);
    $display("summary vtune = %.9f", pll.lpf.vtune);
    $display("summary vzero = %.9f", pll.lpf.vzero);
    $display("summary pump_charge = %.9e", pll.pump_charge);
    $display("summary frequency_hz = %.9f", cycles_run / (now_s - first_edge_time));
    $display("summary start_time_s = %.12e", start_time);
    $display("summary locked_time_s = %.12e", locked_time);
    $display("summary lock_drops = %0d", lock_drops);
    $display("summary status = %0d", status);
    $display("summary code = %0d", code);
    $display("summary units = %0d", pll.vco.units(track));
    $finish;
  endfunction

  initial begin
    mode = text_arg("mode", "");
    if (mode != "preset" && mode != "cold" && mode != "inlock" && mode != "levels")
      $fatal(1, "model_tb: +mode must be preset, cold, inlock or levels, not %s", mode);
    load(text_arg("params", ""));
    record_path  = text_arg("record", "");
    ref_hz       = real_arg("ref_hz", 200.0e6);
    cycles       = int_arg("cycles", 0);
    after_lock   = int_arg("after_lock", 0);
    record_every = int'(int_arg("record_every", 1));
    step_s       = real_arg("step_s", 0.0);
    step_cycle   = int_arg("step_cycle", -1);
    offset_at    = real_arg("vco_offset_at", -1.0);
    offset_hz    = real_arg("vco_offset_hz", 0.0);
    stop_at      = real_arg("div_stop_at", -1.0);
    if (cycles <= 0) $fatal(1, "model_tb: +cycles= must be positive");
    if (record_every <= 0) $fatal(1, "model_tb: +record_every= must be positive");

    vdd = value("vdd");
    temperature = real_arg("temp", value("temp", 1));
    if ($test$plusargs("ramp=")) begin
      parse_ramp(text_arg("ramp", ""));
      temperature = ramp_at(0.0);
    end
    div_extra_delay = real_arg("div_delay_s", 0.0);
    pd_delay = real_arg("pd_delay_s", 0.0);
    hold_at = real_arg("hold_at", -1.0);
    hold_cycles = int_arg("hold_cycles", 2);
    keep_divider = logic'(int_arg("keep_divider", 0));

    use_levels    = mode == "inlock" || mode == "levels";
    level_code    = 6'(int_arg("code", int'(value("code_ref"))));
    level_track   = 4'((1 << int_arg("units", int'(value("track_ref")))) - 1);
    level_loop_en = logic'(int_arg("loop_en", 1));
    level_pd_en   = logic'(int_arg("pd_en", 1));
    level_fll_en  = logic'(int_arg("fll_en", 0));

    record_fd = $fopen(record_path, "w");
    if (record_fd == 0) $fatal(1, "model_tb: cannot write %s", record_path);
    $fwrite(record_fd, "cycle,time_s,sampled_deg,error_deg,vtune,vzero,code,units,fll_active,fll_far,pd_en,fll_en,loop_en,locked,lost,temperature,div32_offset_s,helper_charge_c,win_lo,win_hi,div_rst\n");

    start_at = text_arg("start_at", "first");
    if (start_at != "first" && start_at != "close") $fatal(1, "model_tb: +start_at must be first or close");
    on_close = start_at == "close";

    #1;
    pll.init(1.0 / ref_hz, int_arg("max_steps", 64 * cycles + 100000));
    if (mode == "inlock" || $test$plusargs("div32_offset_s="))
      pll.start_in_lock(real_arg("phase_deg", 0.0), real_arg("div32_offset_s", 0.0),
                        real_arg("vtune", mode == "inlock" ? value("vtune_ref") : -1.0), real_arg("vzero", -1.0), on_close);
    else
      pll.start_state(real_arg("phase_deg", 0.0), int'(int_arg("div_state", 0)), real_arg("vtune", -1.0),
                      real_arg("vzero", -1.0), on_close);

    fork
      reference();
      if (!use_levels) start_up();
      if (hold_at >= 0.0) hold_pulse();
    join_none
  end

endmodule
