// Window comparator on vtune with the fitted thresholds and hysteresis. Each comparator answers
// to vtune through a single pole, fitted from its delay after a step, so a helper kick of a
// nanosecond or two barely reaches it.
module model_wincmp (
    output logic win_lo,
    output logic win_hi
);
  import model_params::*;

  real lo_on[3];
  real lo_off[3];
  real hi_on[3];
  real hi_off[3];
  real lo_tau[3];
  real hi_tau[3];

  // vtune as each comparator sees it
  real lo_seen;
  real hi_seen;

  function automatic void init();
    for (int i = 0; i < 3; i++) begin
      lo_on[i]  = value(at_temp("win_lo_on", i));
      lo_off[i] = value(at_temp("win_lo_off", i));
      hi_on[i]  = value(at_temp("win_hi_on", i));
      hi_off[i] = value(at_temp("win_hi_off", i));
      lo_tau[i] = value(at_temp("win_lo_tau", i));
      hi_tau[i] = value(at_temp("win_hi_tau", i));
      if (lo_off[i] < lo_on[i] || hi_off[i] > hi_on[i] || lo_off[i] >= hi_off[i])
        $fatal(1, "model_wincmp: thresholds of t%0d are out of order", i);
      if (lo_tau[i] <= 0.0 || hi_tau[i] <= 0.0) $fatal(1, "model_wincmp: time constants of t%0d must be positive", i);
    end
    win_lo  = 1'b0;
    win_hi  = 1'b0;
    lo_seen = 0.6;
    hi_seen = 0.6;
  endfunction

  function automatic real blend(const ref real levels[3], input real temp);
    return temp_weight(temp, 0) * levels[0] + temp_weight(temp, 1) * levels[1] + temp_weight(temp, 2) * levels[2];
  endfunction

  function automatic void decide(real temp);
    if (!win_lo && lo_seen < blend(lo_on, temp)) win_lo = 1'b1;
    else if (win_lo && lo_seen > blend(lo_off, temp)) win_lo = 1'b0;
    if (!win_hi && hi_seen > blend(hi_on, temp)) win_hi = 1'b1;
    else if (win_hi && hi_seen < blend(hi_off, temp)) win_hi = 1'b0;
  endfunction

  // a step of dt over which vtune averaged mean_vtune
  function automatic void follow(real mean_vtune, real dt, real temp);
    lo_seen += (1.0 - $exp(-dt / blend(lo_tau, temp))) * (mean_vtune - lo_seen);
    hi_seen += (1.0 - $exp(-dt / blend(hi_tau, temp))) * (mean_vtune - hi_seen);
    decide(temp);
  endfunction

  // a start state: the comparators have long seen this vtune
  function automatic void settle(real vtune, real temp);
    lo_seen = vtune;
    hi_seen = vtune;
    decide(temp);
  endfunction

endmodule
