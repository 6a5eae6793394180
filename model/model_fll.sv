// Frequency helper: a tristate PFD on ref_clk and div32, its two zone detectors and the pump.
// Each completed comparison sets fll_active and fll_far from the fitted zone edges at its offset
// (div32 rising minus ref_clk rising), and only a comparison that sets fll_active gives a pulse.
// The pulse's current follows the cp_out voltage through the charge fitted at held cp_out levels,
// so the pump's compliance acts as vtune swings during the kick. div_rst holds the PFD in reset
// with fll_active high and disarms the pump, which the first div32 edge after release arms again;
// div_hold itself disarms the pump already, before the reference edge that raises div_rst.
module model_fll (
    output logic fll_active,
    output logic fll_far
);
  import model_params::*;

  localparam int MAX_LEVELS = 8;
  // A pulse runs at the pump's schematic current (800 uA) at the level where it delivers most,
  // with a floor that keeps the step count bounded. Its shape only sets the vtune excursion.
  localparam real PUMP_CURRENT = 800.0e-6;
  localparam real MIN_PULSE = 0.2e-9;
  localparam real NEVER = 1.0e9;

  // The flags reach the logic a little after the edge that ends a comparison, so a clk_logic edge
  // on the same reference edge still takes the flags from before it.
  logic active;
  logic far;
  assign #1 fll_active = active;
  assign #1 fll_far = far;

  logic fll_en;
  logic loop_en;
  logic held;
  logic hold_asked;
  logic armed;
  real  vdd;

  // zone edges of each fit temperature
  real  active_low[3];
  real  active_high[3];
  real  far_low[3];
  real  far_high[3];

  // charge tables beyond each edge (side 0 below the low edge, side 1 above the high edge)
  int   levels;
  real  level_points[MAX_LEVELS];
  int   points[3][2];
  real  offset_points[3][2][MAX_POINTS];
  real  charge_points[3][2][MAX_LEVELS][MAX_POINTS];

  // PFD state
  logic up_waiting;
  logic down_waiting;
  real  up_since;
  real  down_since;

  // pulse in progress: its charge at each held level, and its length
  real  pulse_charge[MAX_LEVELS];
  real  pulse_width;
  real  pulse_end;
  logic pulse_up;

  // last comparison, for the record
  real  last_offset;
  real  delivered;

  function automatic string side_name(int side);
    return side == 0 ? "low" : "high";
  endfunction

  function automatic void init(real supply);
    levels = size("fll_cp");
    if (levels < 2 || levels > MAX_LEVELS) $fatal(1, "model_fll: fll_cp must hold 2 to %0d levels", MAX_LEVELS);
    for (int j = 0; j < levels; j++) begin
      level_points[j] = value("fll_cp", j);
      if ((j > 0 && level_points[j] <= level_points[j-1]) || level_points[j] <= 0.0 || level_points[j] >= supply)
        $fatal(1, "model_fll: fll_cp must ascend inside the supply");
    end
    for (int i = 0; i < 3; i++) begin
      active_low[i]  = value(at_temp("fll_active_low", i));
      active_high[i] = value(at_temp("fll_active_high", i));
      far_low[i]     = value(at_temp("fll_far_low", i));
      far_high[i]    = value(at_temp("fll_far_high", i));
      if (!(far_low[i] <= active_low[i] && active_low[i] < active_high[i] && active_high[i] <= far_high[i]))
        $fatal(1, "model_fll: the zone edges of t%0d are out of order", i);
      for (int side = 0; side < 2; side++) begin
        string offsets = $sformatf("fll_%s_offset_t%0d", side_name(side), i);
        points[i][side] = size(offsets);
        if (points[i][side] < 1 || points[i][side] > MAX_POINTS)
          $fatal(1, "model_fll: %s must hold 1 to %0d points", offsets, MAX_POINTS);
        for (int k = 0; k < points[i][side]; k++) begin
          offset_points[i][side][k] = value(offsets, k);
          if (k > 0 && offset_points[i][side][k] <= offset_points[i][side][k-1])
            $fatal(1, "model_fll: %s is not ascending at %0d", offsets, k);
        end
        for (int j = 0; j < levels; j++) begin
          string charges = $sformatf("fll_%s_charge_t%0d_v%0d", side_name(side), i, j);
          if (size(charges) != points[i][side]) $fatal(1, "model_fll: %s and %s differ in length", charges, offsets);
          for (int k = 0; k < points[i][side]; k++) begin
            charge_points[i][side][j][k] = value(charges, k);
            if (side == 0 ? charge_points[i][side][j][k] > 0.0 : charge_points[i][side][j][k] < 0.0)
              $fatal(1, "model_fll: %s %0d pumps the wrong way", charges, k);
          end
        end
      end
    end
    vdd     = supply;
    fll_en  = 1'b0;
    loop_en = 1'b0;
    held    = 1'b0;
    hold_asked = 1'b0;
    armed   = 1'b0;
    reset_state();
    delivered  = 0.0;
    active = 1'b1;
    far    = 1'b0;
  endfunction

  function automatic void set_enables(logic pump, logic loop, logic hold);
    fll_en  = pump;
    loop_en = loop;
    hold_asked = hold;
    if (hold) armed = 1'b0;
  endfunction

  function automatic void reset_state();
    up_waiting   = 1'b0;
    down_waiting = 1'b0;
    pulse_end    = -1.0;
    pulse_width  = MIN_PULSE;
    pulse_up     = 1'b0;
    last_offset  = 0.0;
    for (int j = 0; j < MAX_LEVELS; j++) pulse_charge[j] = 0.0;
  endfunction

  // div_rst from the retiming flip-flop
  function automatic void set_hold(logic rst);
    if (rst) begin
      reset_state();
      armed      = 1'b0;
      active = 1'b1;
    end
    held = rst;
  endfunction

  function automatic real blend(const ref real edges[3], input real temp);
    return temp_weight(temp, 0) * edges[0] + temp_weight(temp, 1) * edges[1] + temp_weight(temp, 2) * edges[2];
  endfunction

  function automatic real low_edge(real temp);
    return blend(active_low, temp);
  endfunction

  function automatic real high_edge(real temp);
    return blend(active_high, temp);
  endfunction

  // one side's charge at one level, linear in offset and held at both ends
  function automatic real side_charge(int point, int side, int level, real offset);
    int n = points[point][side];
    int k = 0;
    if (offset <= offset_points[point][side][0]) return charge_points[point][side][level][0];
    if (offset >= offset_points[point][side][n-1]) return charge_points[point][side][level][n-1];
    while (offset > offset_points[point][side][k+1]) k++;
    return charge_points[point][side][level][k] + (charge_points[point][side][level][k+1] - charge_points[point][side][level][k])
        * (offset - offset_points[point][side][k]) / (offset_points[point][side][k+1] - offset_points[point][side][k]);
  endfunction

  // Charge at a held level between the fitted ones, and beyond them falling linearly to zero at the
  // rail that the pulse drives towards; held at the end on the other side.
  function automatic real pulse_charge_at(real level);
    int k = 0;
    if (level <= level_points[0]) begin
      if (pulse_up) return pulse_charge[0];
      return level <= 0.0 ? 0.0 : pulse_charge[0] * level / level_points[0];
    end
    if (level >= level_points[levels-1]) begin
      if (!pulse_up) return pulse_charge[levels-1];
      return level >= vdd ? 0.0 : pulse_charge[levels-1] * (vdd - level) / (vdd - level_points[levels-1]);
    end
    while (level > level_points[k+1]) k++;
    return pulse_charge[k] + (pulse_charge[k+1] - pulse_charge[k]) * (level - level_points[k])
        / (level_points[k+1] - level_points[k]);
  endfunction

  function automatic void compare(real offset, real now, real temp);
    int side;
    real row[MAX_LEVELS];
    real largest = 0.0;
    real rest;
    real size_now;
    last_offset = offset;
    active = offset <= low_edge(temp) || offset >= high_edge(temp);
    far    = offset <= blend(far_low, temp) || offset >= blend(far_high, temp);
    if (!active || !(fll_en && loop_en && armed)) return;

    side = offset >= high_edge(temp) ? 1 : 0;
    for (int j = 0; j < levels; j++) begin
      row[j] = 0.0;
      for (int i = 0; i < 3; i++) begin
        real weight = temp_weight(temp, i);
        if (weight != 0.0) row[j] += weight * side_charge(i, side, j, offset);
      end
    end

    // A pulse still running in the same direction is folded into the new one, so no charge is lost.
    rest = (pulse_end > now && pulse_up == (side == 1)) ? (pulse_end - now) / pulse_width : 0.0;
    for (int j = 0; j < levels; j++) begin
      pulse_charge[j] = row[j] + rest * pulse_charge[j];
      size_now = pulse_charge[j] < 0.0 ? -pulse_charge[j] : pulse_charge[j];
      if (size_now > largest) largest = size_now;
    end
    pulse_up    = side == 1;
    pulse_width = largest / PUMP_CURRENT;
    if (pulse_width < MIN_PULSE) pulse_width = MIN_PULSE;
    pulse_end   = now + pulse_width;
  endfunction

  // A second edge on the input already waiting keeps the PFD output on, as in the circuit, and
  // counts as a comparison at the full period.
  function automatic void ref_edge(real now, real temp);
    if (held) return;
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
    if (held) return;
    if (!hold_asked) armed = 1'b1;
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

  // Current into cp_out at this vtune; the clamp blocks the up current while win_hi is high and
  // the down current while win_lo is high.
  function automatic real current(real now, real vtune, logic win_lo, logic win_hi);
    if (!(fll_en && loop_en && armed) || held || now >= pulse_end) return 0.0;
    if (pulse_up ? win_hi : win_lo) return 0.0;
    return pulse_charge_at(vtune) / pulse_width;
  endfunction

  function automatic real next_time(real now);
    return pulse_end > now ? pulse_end : NEVER;
  endfunction

  // start in lock: div32 came first at the given time and no comparison is open
  function automatic void start_in_lock(logic div32_waiting, real div32_time);
    reset_state();
    armed        = 1'b1;
    active   = 1'b0;
    far      = 1'b0;
    down_waiting = div32_waiting;
    down_since   = div32_time;
  endfunction

endmodule
