// Real-number model of embrix_pll with the ports of the transistor top level plus testbench hooks.
// A kernel advances every block from event to event (reference and divided edges, pump pulse ends,
// changes on the logic's outputs), with steps of at most MAX_STEP in between. Over each step the
// pump current is constant, the filter is solved exactly and the VCO phase grows by its frequency
// at the step's mean vtune. The output clock is that phase, so clk_out_p and clk_out_n stay low.
module embrix_model #(
    parameter int CLOSE_WAIT = 80
) (
    input  logic       ref_in,
    output logic       clk_out_p,
    output logic       clk_out_n,
    output logic       clk_logic,
    output logic       div128,
    output logic       fll_active,
    output logic       fll_far,
    output logic       win_lo,
    output logic       win_hi,
    input  logic [5:0] code,
    input  logic [3:0] track,
    input  logic       en,
    input  logic       loop_en,
    input  logic       pd_en,
    input  logic       fll_en,
    input  logic       div_hold,
    input  real        vdd,
    input  real        vss,

    // testbench hooks
    input real  temperature,
    input real  vco_offset_hz,
    input real  div_extra_delay,
    input logic div_stop,
    input real  pd_delay
);
  import model_params::*;

  localparam real MAX_STEP = 0.625e-9;
  localparam real MIN_STEP = 1.0e-12;
  localparam real NEVER = 1.0e9;
  localparam real TIME_SLACK = 1.0e-15;
  localparam int N = 32;
  // A helper kick moves vtune by up to a few hundred mV in a nanosecond, so its steps are cut to
  // this much of vtune, which lets the pump's compliance follow the swing.
  localparam real KICK_STEP_V = 0.03;

  // hooks and logic outputs as the kernel holds them between events
  real temp_now;
  logic en_now;
  logic loop_now;
  logic pd_now;
  logic fll_now;
  logic hold_now;
  logic stop_now;
  real  pd_delay_now;
  logic div_rst;

  logic bias_up;
  real  vmid;
  real  vmid_r;
  real  vmid_r_zero;
  real  vtune;
  real  vzero;

  model_bias bias (
      .up    (bias_up),
      .vmid  (vmid),
      .vmid_r(vmid_r),
      .vmid_r_zero(vmid_r_zero)
  );

  model_vco vco ();

  model_lpf lpf (
      .vtune(vtune),
      .vzero(vzero)
  );

  model_sspd #(
      .CLOSE_WAIT(CLOSE_WAIT)
  ) sspd ();

  model_fll fll (
      .fll_active(fll_active),
      .fll_far   (fll_far)
  );

  model_dividers dividers (.div128(div128));

  model_wincmp wincmp (
      .win_lo(win_lo),
      .win_hi(win_hi)
  );

  // kernel state
  logic   ready = 1'b0;
  real    t_model;
  logic   ref_high;
  real    ref_rise_time;
  longint steps;
  longint max_steps;
  real    pump_charge;
  real    helper_charge;

  // start state
  logic   start_pending;
  logic   start_on_close;
  logic   start_locked;
  real    start_phase;
  int     start_counter;
  real    start_offset;
  real    start_vtune;
  real    start_vzero;

  // per reference cycle, for the testbench
  event   cycle_done;
  longint cycle;
  longint cycles_at_first;
  real    sampled_deg;
  real    error_deg;

  assign clk_out_p = 1'b0;
  assign clk_out_n = 1'b0;

  // $realtime is truncated to whole time units inside an expression (Verilator 5.046), so it is
  // copied into a real first.
  function automatic real now();
    real time_ps;
    time_ps = $realtime;
    return time_ps * 1.0e-12;
  endfunction

  function automatic void init(real ref_period, longint step_limit);
    if (vss != 0.0) $fatal(1, "embrix_model: vss must be 0 V");
    if (vdd < value("vdd") - 1e-3 || vdd > value("vdd") + 1e-3)
      $fatal(1, "embrix_model: vdd %.3f V differs from the fit's %.3f V", vdd, value("vdd"));
    bias.init(vdd);
    vco.init();
    lpf.init();
    sspd.init(ref_period);
    fll.init(vdd);
    dividers.init();
    wincmp.init();
    wincmp.settle(lpf.vtune, temperature);
    // levels present at the start are a start condition, not an enable
    sspd.pd_en = pd_en && en;
    latch();
    t_model       = now();
    ref_high      = 1'b0;
    steps         = 0;
    max_steps     = step_limit;
    pump_charge   = 0.0;
    helper_charge = 0.0;
    div_rst       = 1'b0;
    cycle         = -1;
    clk_logic     = 1'b0;
    start_pending = 1'b0;
    ready         = 1'b1;
  endfunction

  // Blocks read their controls only through these calls, so that a step never sees a value
  // that changed at its end.
  function automatic void latch();
    temp_now = temperature;
    en_now   = en;
    loop_now = loop_en;
    pd_now   = pd_en;
    fll_now  = fll_en;
    hold_now = div_hold;
    stop_now = div_stop;
    pd_delay_now = pd_delay;
    bias.set_enable(en);
    vco.set_controls(code, track, bias.up, vco_offset_hz);
    lpf.set_controls(loop_en, en && (pd_en || fll_en), bias.up, vdd, bias.vmid, bias.vmid_r, bias.vmid_r_zero);
    sspd.set_enable(pd_en && en);
    fll.set_enables(fll_en && en, loop_en, div_hold);
    dividers.set_controls(div_stop, div_extra_delay);
  endfunction

  // Helper current into cp_out, held over the step that starts now. Its compliance comes from the
  // fit, and the detector's from the assumed headroom.
  function automatic real helper_current();
    return fll.current(t_model, lpf.vtune, wincmp.win_lo, wincmp.win_hi);
  endfunction

  function automatic real detector_current();
    if (!(pd_now && en_now && ref_high)) return 0.0;
    return compliance(sspd.current(), lpf.vtune, vdd);
  endfunction

  // One step of constant pump current to t_end, or to the first divided edge that it starts.
  function automatic void step(real t_end);
    real helper = helper_current();
    real current = helper + detector_current();
    real dt = t_end - t_model;
    real room = current > 0.0 ? vdd - lpf.vtune : lpf.vtune;
    real size = current > 0.0 ? current : -current;
    real cycles_done;
    real edge_at;

    // A pump into C2 alone could carry vtune past the rail within one step, so the step is cut
    // to a quarter of the room left, which lets the pump compliance take over on the way.
    if (current != 0.0 && dt > 0.25 * room * lpf.c2 / size) dt = 0.25 * room * lpf.c2 / size;
    if (helper != 0.0 && dt > KICK_STEP_V * lpf.c2 / size) dt = KICK_STEP_V * lpf.c2 / size;
    if (dt < MIN_STEP && t_end - t_model > MIN_STEP) dt = MIN_STEP;
    t_end = t_model + dt;

    lpf.compute(dt, current);
    cycles_done = vco.frequency(lpf.mean_vtune, temp_now) * dt;
    if (dt > 0.0) dividers.set_period(cycles_done / dt);
    edge_at = dividers.first_edge(t_model, dt, vco.fraction, cycles_done, temp_now);
    if (edge_at < t_end - TIME_SLACK) begin
      dt = (edge_at > t_model) ? edge_at - t_model : 0.0;
      lpf.compute(dt, current);
      cycles_done = vco.frequency(lpf.mean_vtune, temp_now) * dt;
    end

    dividers.advance(t_model, dt, vco.fraction, cycles_done, temp_now);
    vco.advance(cycles_done);
    lpf.commit();
    wincmp.follow(lpf.mean_vtune, dt, temp_now);
    pump_charge += lpf.delivered;
    if (loop_now) helper_charge += helper * dt;
    t_model += dt;

    steps++;
    if (steps > max_steps)
      $fatal(1, "embrix_model: time-out after %0d steps at %.6g s", max_steps, t_model);
  endfunction

  function automatic void due_events();
    real edge_time;
    while (dividers.next_time() <= t_model + TIME_SLACK) begin
      if (dividers.pop(edge_time) == DIV32_RISE) fll.div_edge(edge_time, temp_now);
    end
  endfunction

  function automatic void advance(real t_target);
    if (!ready) return;
    while (t_model < t_target - TIME_SLACK) begin
      real t_end = t_target;
      if (t_model + MAX_STEP < t_end) t_end = t_model + MAX_STEP;
      if (dividers.next_time() < t_end) t_end = dividers.next_time();
      if (fll.next_time(t_model) < t_end) t_end = fll.next_time(t_model);
      if (t_end < t_model) t_end = t_model;
      step(t_end);
      due_events();
    end
    due_events();
  endfunction

  // time of the next divided edge as the phase now stands, to wake the kernel for it
  function automatic real predicted_edge();
    real frequency = vco.frequency(lpf.vtune, temp_now);
    real earliest = NEVER;
    for (int kind = DIV32_RISE; kind <= DIV128_FALL; kind++) begin
      real at = dividers.predicted(kind, t_model, vco.fraction, frequency, temp_now);
      if (at < earliest) earliest = at;
    end
    return earliest;
  endfunction

  // Hooks for the start state. It is taken at the first reference edge, or with on_close at the
  // first one that finds the loop closed, which is how a warm start keeps its filter voltage.
  function automatic void start_state(real phase_deg, int counter, real vtune_start, real vzero_start, logic on_close);
    start_pending  = 1'b1;
    start_on_close = on_close;
    start_locked   = 1'b0;
    start_phase   = phase_deg;
    start_counter = counter;
    start_vtune   = vtune_start;
    start_vzero   = vzero_start;
  endfunction

  function automatic void start_in_lock(real phase_deg, real div32_offset, real vtune_start, real vzero_start,
                                        logic on_close);
    start_state(phase_deg, 0, vtune_start, vzero_start, on_close);
    start_locked = 1'b1;
    start_offset = div32_offset;
  endfunction

  // Set the phase, the filter and the divider state. In lock, the divider state is the one whose
  // div32 edge falls nearest the wanted offset from this reference edge.
  function automatic void apply_start();
    real fraction = start_phase / 360.0;
    real frequency;
    real delay32;
    int  shift;
    int  j;
    real edge_time;
    fraction = fraction - $floor(fraction);
    if (start_vtune >= 0.0) begin
      lpf.set(start_vtune, start_vzero >= 0.0 ? start_vzero : start_vtune);
      wincmp.settle(lpf.vtune, temp_now);
    end
    vco.fraction = fraction;
    // The PFD forgets its open comparison but keeps its flags, which the logic may already be
    // counting on, until the next comparison.
    if (!start_locked) begin
      dividers.set(start_counter);
      fll.reset_state();
      return;
    end
    frequency = vco.frequency(lpf.vtune, temp_now);
    dividers.set_period(frequency);
    delay32 = dividers.delay(DIV32_RISE, temp_now, shift);
    j = int'($floor(fraction + (start_offset - delay32) * frequency + 0.5));
    dividers.set(-j - shift);
    edge_time = t_model + (real'(j) - fraction) / frequency + delay32;
    fll.start_in_lock(j <= 0 && edge_time <= t_model, edge_time);
    if (j <= 0 && edge_time > t_model) dividers.push(edge_time, DIV32_RISE);
    wincmp.settle(lpf.vtune, temp_now);
  endfunction

  // The flip-flop on ref_clk that makes div_rst takes div_hold as it stood before this edge. The
  // helper's PFD sees neither the edge that holds nor the one that releases, so its first
  // comparison after a release is the first div32 edge against the next reference edge.
  function automatic void retime_hold();
    logic rst = hold_now;
    if (!div_rst && !rst) fll.ref_edge(t_model, temp_now);
    if (rst && !div_rst) begin
      dividers.hold();
      fll.set_hold(1'b1);
    end
    if (!rst && div_rst) begin
      dividers.resume(vco.fraction, vco.frequency(lpf.vtune, temp_now), temp_now);
      fll.set_hold(1'b0);
    end
    div_rst = rst;
  endfunction

  // reference edges
  always @(posedge ref_in) begin
    if (ready) begin
      advance(now());
      if (start_pending && (loop_now || !start_on_close)) begin
        apply_start();
        start_pending = 1'b0;
      end
      ref_high = 1'b1;
      ref_rise_time = t_model;
      clk_logic = ~clk_logic;

      cycle++;
      if (cycle == 0) cycles_at_first = vco.cycles;
      sampled_deg = 360.0 * vco.fraction;
      error_deg = 360.0 * (real'(vco.cycles - cycles_at_first - N * cycle) + vco.fraction);
      sspd.sample(sampled_deg + 360.0 * pd_delay_now * vco.frequency(lpf.vtune, temp_now), temp_now, fll.active);
      retime_hold();
      ->cycle_done;
    end
  end

  always @(negedge ref_in) begin
    if (ready) begin
      advance(now());
      ref_high = 1'b0;
      sspd.ref_fall(t_model - ref_rise_time);
    end
  end

  // logic outputs and hooks
  always @(code, track, en, loop_en, pd_en, fll_en, div_hold, div_stop, temperature, vco_offset_hz, div_extra_delay,
           pd_delay) begin
    if (ready) begin
      advance(now());
      latch();
    end
  end

  // Wake for steps, queued edges and the predicted next divided edge, so that div128 reaches the
  // logic at its own time and never on a clk_logic edge by accident of the step grid.
  initial begin
    wait (ready);
    forever begin
      real wake;
      real delay_ps;
      wake = t_model + MAX_STEP;
      if (dividers.next_time() < wake) wake = dividers.next_time();
      if (fll.next_time(t_model) < wake) wake = fll.next_time(t_model);
      if (predicted_edge() < wake) wake = predicted_edge();
      delay_ps = (wake - now()) * 1.0e12;
      if (delay_ps < 1.0e-3) delay_ps = 1.0e-3;
      #(delay_ps);
      advance(now());
    end
  end

endmodule
