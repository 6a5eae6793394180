// div2 and divtspc: div32 and div128 from the VCO.
// A count of tank_b cycles modulo 128 stands for the state of the divider chain. div32 rises when
// the count passes a multiple of 32, div128 rises at 0 and falls at 64, each after its fitted delay
// from the tank_b crossing that starts it. Edges wait in a short queue until the kernel reaches them.
// While div_rst is high the TSPC stages stand still and only div2 runs on, which is the count's
// lowest bit. After release the first div32 edge is started by the first crossing of div2's
// active phase that comes the fitted release time or later after the releasing reference edge.
module model_dividers (
    output logic div128
);
  import model_params::*;

  localparam int DEPTH = 8;
  localparam real NEVER = 1.0e9;

  real  delay32[3];
  real  delay128[3];
  real  release_time[3];
  int   counter;
  logic held;
  int   blank;
  logic stop;
  real  extra_delay;
  real  vco_period;

  real  edge_time[DEPTH];
  int   edge_kind[DEPTH];
  int   pending;
  real  last_edge[3];

  function automatic void init();
    for (int i = 0; i < 3; i++) begin
      delay32[i]  = value(at_temp("div32_delay", i));
      delay128[i] = value(at_temp("div128_delay", i));
      release_time[i] = value(at_temp("div32_release", i));
      if (release_time[i] <= 0.0) $fatal(1, "model_dividers: div32_release_t%0d is not positive", i);
    end
    counter     = 0;
    held        = 1'b0;
    blank       = 0;
    pending     = 0;
    last_edge   = '{-1.0, -1.0, -1.0};
    div128      = 1'b0;
    stop        = 1'b0;
    extra_delay = 0.0;
    vco_period  = 1.0 / 6.4e9;
  endfunction

  function automatic void set_controls(logic stopped, real extra);
    stop = stopped;
    extra_delay = extra;
  endfunction

  function automatic void set_period(real frequency);
    if (frequency > 0.0) vco_period = 1.0 / frequency;
  endfunction

  // A delay below zero (a cold end of the fit, or the extra delay hook) is taken from an earlier
  // tank_b crossing: whole VCO periods are added and the edge's crossing moves back as many counts.
  function automatic real delay(int kind, real temp, output int shift);
    real sum = extra_delay;
    for (int i = 0; i < 3; i++) sum += temp_weight(temp, i) * (kind == DIV32_RISE ? delay32[i] : delay128[i]);
    shift = 0;
    while (sum < 0.0) begin
      sum += vco_period;
      shift++;
    end
    return sum;
  endfunction

  // Crossings from now to the next one that starts an edge of this kind (from 1). After a release
  // the crossings before the first div32 edge start nothing.
  function automatic int next_crossing(int kind, int shift);
    int period = kind == DIV32_RISE ? 32 : 128;
    int target = kind == DIV128_FALL ? 64 : 0;
    int j = ((target - shift - counter) % period + period) % period;
    if (j == 0) j = period;
    while (j <= blank - shift) j += period;
    return j;
  endfunction

  // time of the next edge of this kind if the phase went on at the given frequency
  function automatic real predicted(int kind, real t0, real fraction, real frequency, real temp);
    int shift;
    real wait_for = delay(kind, temp, shift);
    if (stop || held || frequency <= 0.0) return NEVER;
    return t0 + (real'(next_crossing(kind, shift)) - fraction) / frequency + wait_for;
  endfunction

  // Time of the edge of this kind started by a step that takes the phase from fraction on by
  // cycles_done cycles between t0 and t0 + dt, or NEVER.
  function automatic real started(int kind, real t0, real dt, real fraction, real cycles_done, real temp);
    int shift;
    real wait_for = delay(kind, temp, shift);
    int j = next_crossing(kind, shift);
    if (stop || held || cycles_done <= 0.0 || fraction + cycles_done < real'(j)) return NEVER;
    return t0 + dt * (real'(j) - fraction) / cycles_done + wait_for;
  endfunction

  function automatic real first_edge(real t0, real dt, real fraction, real cycles_done, real temp);
    real earliest = NEVER;
    for (int kind = DIV32_RISE; kind <= DIV128_FALL; kind++) begin
      real at = started(kind, t0, dt, fraction, cycles_done, temp);
      if (at < earliest) earliest = at;
    end
    return earliest;
  endfunction

  function automatic void push(real time_s, int kind);
    int k = pending;
    assert (pending < DEPTH) else $fatal(1, "model_dividers: edge queue overflow");
    while (k > 0 && edge_time[k-1] > time_s) begin
      edge_time[k] = edge_time[k-1];
      edge_kind[k] = edge_kind[k-1];
      k--;
    end
    edge_time[k] = time_s;
    edge_kind[k] = kind;
    pending++;
  endfunction

  function automatic void advance(real t0, real dt, real fraction, real cycles_done, real temp);
    int whole = int'($floor(fraction + cycles_done));
    if (stop) return;
    assert (whole < 32) else $fatal(1, "model_dividers: %0d VCO cycles in one step", whole);
    // When the delay passes zero just after an edge has been queued, the moved crossing would
    // start the same edge again, so an edge closer than half its period to the last is dropped.
    for (int kind = DIV32_RISE; kind <= DIV128_FALL; kind++) begin
      real at = started(kind, t0, dt, fraction, cycles_done, temp);
      if (at < NEVER && at - last_edge[kind] > (kind == DIV32_RISE ? 16.0 : 64.0) * vco_period) begin
        push(at, kind);
        last_edge[kind] = at;
      end
    end
    counter = (counter + whole) % 128;
    blank = blank > whole ? blank - whole : 0;
  endfunction

  function automatic real next_time();
    return pending > 0 ? edge_time[0] : NEVER;
  endfunction

  function automatic int pop(output real time_s);
    int kind = edge_kind[0];
    time_s = edge_time[0];
    for (int k = 1; k < pending; k++) begin
      edge_time[k-1] = edge_time[k];
      edge_kind[k-1] = edge_kind[k];
    end
    pending--;
    if (kind == DIV128_RISE) div128 = 1'b1;
    if (kind == DIV128_FALL) div128 = 1'b0;
    return kind;
  endfunction

  function automatic void set(int state);
    counter   = ((state % 128) + 128) % 128;
    pending   = 0;
    blank     = 0;
    last_edge = '{-1.0, -1.0, -1.0};
  endfunction

  // div_rst rising: the stages stop and edges not yet out are lost
  function automatic void hold();
    held    = 1'b1;
    pending = 0;
  endfunction

  // div_rst falling at a reference edge, with the phase and frequency at that instant. Crossings of
  // the active phase are those at an even count, which start div32 edges in free running.
  function automatic void resume(real fraction, real frequency, real temp);
    real wait_for = 0.0;
    int  k = 1;
    for (int i = 0; i < 3; i++) wait_for += temp_weight(temp, i) * release_time[i];
    held = 1'b0;
    if (frequency <= 0.0) return;
    while ((real'(k) - fraction) / frequency < wait_for || (counter + k) % 2 != 0) k++;
    counter   = ((-k) % 128 + 128) % 128;
    blank     = k - 1;
    pending   = 0;
    last_edge = '{-1.0, -1.0, -1.0};
  endfunction

endmodule
