// Window comparator on vtune with the fitted thresholds and hysteresis
module model_wincmp (
    output logic win_lo,
    output logic win_hi
);
  import model_params::*;

  real lo_on[3];
  real lo_off[3];
  real hi_on[3];
  real hi_off[3];

  function automatic void init();
    for (int i = 0; i < 3; i++) begin
      lo_on[i]  = value(at_temp("win_lo_on", i));
      lo_off[i] = value(at_temp("win_lo_off", i));
      hi_on[i]  = value(at_temp("win_hi_on", i));
      hi_off[i] = value(at_temp("win_hi_off", i));
      if (lo_off[i] < lo_on[i] || hi_off[i] > hi_on[i] || lo_off[i] >= hi_off[i])
        $fatal(1, "model_wincmp: thresholds of t%0d are out of order", i);
    end
    win_lo = 1'b0;
    win_hi = 1'b0;
  endfunction

  function automatic real blend(const ref real levels[3], input real temp);
    return temp_weight(temp, 0) * levels[0] + temp_weight(temp, 1) * levels[1] + temp_weight(temp, 2) * levels[2];
  endfunction

  function automatic void update(real vtune, real temp);
    if (!win_lo && vtune < blend(lo_on, temp)) win_lo = 1'b1;
    else if (win_lo && vtune > blend(lo_off, temp)) win_lo = 1'b0;
    if (!win_hi && vtune > blend(hi_on, temp)) win_hi = 1'b1;
    else if (win_hi && vtune < blend(hi_off, temp)) win_hi = 1'b0;
  endfunction

endmodule
