// Frequency helper: a tristate PFD on ref_clk and div32, its two zone detectors and the pump.
// Each completed comparison looks up the fitted charge and zone flags at its offset (div32 rising
// minus ref_clk rising), held at the ends of the table. With fll_en high the charge is delivered
// as a short constant-current pulse from the later edge, and the flags follow every comparison
// whether the pump is enabled or not.
module model_fll (
    output logic fll_active,
    output logic fll_far
);
  import model_params::*;

  logic fll_en;
  logic loop_en;

  // A pulse runs at the pump's schematic current (800 uA), with a floor that keeps the step count
  // bounded. Its shape only sets the vtune ripple, since the charge comes from the fit.
  localparam real PUMP_CURRENT = 800.0e-6;
  localparam real MIN_PULSE = 0.2e-9;
  localparam real NEVER = 1.0e9;

  int  points[3];
  real offset_points[3][MAX_POINTS];
  real charge_points[3][MAX_POINTS];
  real active_points[3][MAX_POINTS];
  real far_points[3][MAX_POINTS];

  // PFD state
  logic up_waiting;
  logic down_waiting;
  real  up_since;
  real  down_since;

  // pump pulse
  real pulse_current;
  real pulse_end;

  // last comparison
  real last_offset;
  real last_charge;

  function automatic void init();
    for (int i = 0; i < 3; i++) begin
      points[i] = size(at_temp("fll_offset", i));
      if (points[i] < 2 || points[i] > MAX_POINTS || size(at_temp("fll_charge", i)) != points[i]
          || size(at_temp("fll_active", i)) != points[i] || size(at_temp("fll_far", i)) != points[i])
        $fatal(1, "model_fll: the fll tables of t%0d must hold 2 to %0d equal points", i, MAX_POINTS);
      for (int k = 0; k < points[i]; k++) begin
        offset_points[i][k] = value(at_temp("fll_offset", i), k);
        charge_points[i][k] = value(at_temp("fll_charge", i), k);
        active_points[i][k] = value(at_temp("fll_active", i), k);
        far_points[i][k]    = value(at_temp("fll_far", i), k);
        if (k > 0 && offset_points[i][k] <= offset_points[i][k-1])
          $fatal(1, "model_fll: fll_offset_t%0d is not ascending at %0d", i, k);
      end
    end
    fll_en  = 1'b0;
    loop_en = 1'b0;
    reset_state();
    fll_active = 1'b1;
    fll_far    = 1'b0;
  endfunction

  function automatic void set_enables(logic pump, logic loop);
    fll_en  = pump;
    loop_en = loop;
  endfunction

  function automatic void reset_state();
    up_waiting    = 1'b0;
    down_waiting  = 1'b0;
    pulse_current = 0.0;
    pulse_end     = -1.0;
    last_offset   = 0.0;
    last_charge   = 0.0;
  endfunction

  // table look-up: 0 charge, 1 fll_active, 2 fll_far
  function automatic real lookup(int table_id, int point, real offset);
    int n = points[point];
    int k = 0;
    real share;
    real y0, y1;
    if (offset <= offset_points[point][0]) k = 0;
    else if (offset >= offset_points[point][n-1]) k = n - 2;
    else while (offset > offset_points[point][k+1]) k++;
    share = (offset - offset_points[point][k]) / (offset_points[point][k+1] - offset_points[point][k]);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    case (table_id)
      0: begin y0 = charge_points[point][k]; y1 = charge_points[point][k+1]; end
      1: begin y0 = active_points[point][k]; y1 = active_points[point][k+1]; end
      default: begin y0 = far_points[point][k]; y1 = far_points[point][k+1]; end
    endcase
    return y0 + share * (y1 - y0);
  endfunction

  function automatic real at_offset(int table_id, real offset, real temp);
    real sum = 0.0;
    for (int i = 0; i < 3; i++) begin
      real weight = temp_weight(temp, i);
      if (weight != 0.0) sum += weight * lookup(table_id, i, offset);
    end
    return sum;
  endfunction

  function automatic real charge(real offset, real temp);
    return at_offset(0, offset, temp);
  endfunction

  function automatic void compare(real offset, real now, real temp);
    last_offset = offset;
    last_charge = at_offset(0, offset, temp);
    fll_active  = at_offset(1, offset, temp) > 0.5;
    fll_far     = at_offset(2, offset, temp) > 0.5;
    if (fll_en && loop_en) begin
      // A pulse still running is folded into the new one, so no charge is lost.
      real rest = pulse_end > now ? pulse_current * (pulse_end - now) : 0.0;
      real total = last_charge + rest;
      real width = (total > 0.0 ? total : -total) / PUMP_CURRENT;
      if (width < MIN_PULSE) width = MIN_PULSE;
      pulse_current = total / width;
      pulse_end = now + width;
    end
  endfunction

  // A second edge on the input already waiting keeps the PFD output on, as in the circuit, and
  // counts as a comparison at the full period.
  function automatic void ref_edge(real now, real temp);
    if (down_waiting) begin
      compare(down_since - now, now, temp);
      down_waiting = 1'b0;
    end else if (up_waiting) begin
      compare(now - up_since, now, temp);
      up_since = now;
    end else begin
      up_waiting = 1'b1;
      up_since = now;
    end
  endfunction

  function automatic void div_edge(real now, real temp);
    if (up_waiting) begin
      compare(now - up_since, now, temp);
      up_waiting = 1'b0;
    end else if (down_waiting) begin
      compare(down_since - now, now, temp);
      down_since = now;
    end else begin
      down_waiting = 1'b1;
      down_since = now;
    end
  endfunction

  function automatic real current(real now);
    return (fll_en && loop_en && now < pulse_end) ? pulse_current : 0.0;
  endfunction

  function automatic real next_time(real now);
    return pulse_end > now ? pulse_end : NEVER;
  endfunction

  // start in lock: div32 came first at the given time and no comparison is open
  function automatic void start_in_lock(logic div32_waiting, real div32_time);
    reset_state();
    fll_active   = 1'b0;
    fll_far      = 1'b0;
    down_waiting = div32_waiting;
    down_since = div32_time;
  endfunction

endmodule
