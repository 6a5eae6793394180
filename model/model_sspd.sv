// Sub-sampling detector: the follower and sampler take tank_b at the ref_clk rising edge, and the
// gm pump delivers the fitted charge for that phase while ref_clk is high. The charge table is
// periodic in the VCO phase and linear in temperature between the fit points.
module model_sspd #(
    parameter int CLOSE_WAIT = 80
);
  import model_params::*;

  logic pd_en;

  int  points[3];
  real phase_points[3][MAX_POINTS];
  real charge_points[3][MAX_POINTS];

  // fll_active reaches pd_en through the logic's two-flop synchroniser and its 100 MHz clock, so a
  // run of quiet cycles may have ended up to LATENCY reference cycles before pd_en rises, and a short
  // run may have begun since.
  localparam int LATENCY = 6;

  real held_charge;
  real high_time;
  int  quiet_cycles;
  int  since_quiet;

  function automatic void init(real ref_period);
    for (int i = 0; i < 3; i++) begin
      points[i] = size(at_temp("pd_phase", i));
      if (points[i] < 3 || points[i] > MAX_POINTS || size(at_temp("pd_charge", i)) != points[i])
        $fatal(1, "model_sspd: pd_phase_t%0d and pd_charge_t%0d must hold 3 to %0d equal points", i, i, MAX_POINTS);
      for (int k = 0; k < points[i]; k++) begin
        phase_points[i][k]  = value(at_temp("pd_phase", i), k);
        charge_points[i][k] = value(at_temp("pd_charge", i), k);
        if (phase_points[i][k] < 0.0 || phase_points[i][k] >= 360.0 || (k > 0 && phase_points[i][k] <= phase_points[i][k-1]))
          $fatal(1, "model_sspd: pd_phase_t%0d must ascend over [0, 360)", i);
      end
    end
    held_charge  = 0.0;
    high_time    = ref_period / 2.0;
    quiet_cycles = 0;
    since_quiet  = LATENCY + 1;
    pd_en        = 1'b0;
  endfunction

  // interpolation around the circle
  function automatic real table_charge(int point, real phase);
    int n = points[point];
    int k = 0;
    real x0, x1, y0, y1;
    while (k < n && phase >= phase_points[point][k]) k++;
    if (k == 0 || k == n) begin
      x0 = phase_points[point][n-1] - (k == 0 ? 360.0 : 0.0);
      x1 = phase_points[point][0] + (k == n ? 360.0 : 0.0);
      y0 = charge_points[point][n-1];
      y1 = charge_points[point][0];
    end else begin
      x0 = phase_points[point][k-1];
      x1 = phase_points[point][k];
      y0 = charge_points[point][k-1];
      y1 = charge_points[point][k];
    end
    return y0 + (y1 - y0) * (phase - x0) / (x1 - x0);
  endfunction

  function automatic real charge(real phase, real temp);
    real sum = 0.0;
    for (int i = 0; i < 3; i++) begin
      real weight = temp_weight(temp, i);
      if (weight != 0.0) sum += weight * table_charge(i, phase);
    end
    return sum;
  endfunction

  // ref_clk rising: sample, and count the cycles that fll_active has been low
  function automatic void sample(real phase, real temp, logic fll_active);
    held_charge = charge(phase - 360.0 * $floor(phase / 360.0), temp);
    quiet_cycles = fll_active ? 0 : quiet_cycles + 1;
    if (since_quiet <= LATENCY) since_quiet++;
    if (quiet_cycles >= CLOSE_WAIT) since_quiet = 0;
  endfunction

  // The pump spreads the held charge over the ref_clk high time of the cycle before.
  function automatic real current();
    return held_charge / high_time;
  endfunction

  function automatic void ref_fall(real measured_high);
    if (measured_high > 0.0) high_time = measured_high;
  endfunction

  function automatic void set_enable(logic enable);
    assert (!enable || pd_en || since_quiet <= LATENCY)
    else $fatal(1, "model_sspd: pd_en rose after %0d reference cycles of fll_active low, and no run of %0d within %0d cycles before",
                quiet_cycles, CLOSE_WAIT, LATENCY);
    pd_en = enable;
  endfunction

endmodule
