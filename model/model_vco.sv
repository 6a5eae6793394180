// LC VCO with its binary bank and tracking bank.
// The frequency comes from the fitted 1/f^2 composition: the varactor curve at the fit code plus
// the weight of every bank bit and tracking unit that differs from the fit setting, linear in
// temperature between the fit points. The phase is kept in whole cycles of tank_b (counted at its
// rising crossings of the mean) and the fraction of a cycle since the last one.
module model_vco;
  import model_params::*;

  logic [5:0] code;
  logic [3:0] track;
  logic       up;
  real        offset_hz;

  int  points[3];
  real vtune_points[3][MAX_POINTS];
  real invf2_points[3][MAX_POINTS];
  real bit_weight[3][6];
  real track_weight[3];
  int  code_ref;
  int  track_ref;

  longint cycles;
  real    fraction;

  function automatic void init();
    code_ref  = int'(value("code_ref"));
    track_ref = int'(value("track_ref"));
    for (int i = 0; i < 3; i++) begin
      points[i] = size(at_temp("vco_vtune", i));
      if (points[i] < 2 || points[i] > MAX_POINTS || size(at_temp("vco_invf2", i)) != points[i])
        $fatal(1, "model_vco: vco_vtune_t%0d and vco_invf2_t%0d must hold 2 to %0d equal points", i, i, MAX_POINTS);
      for (int k = 0; k < points[i]; k++) begin
        vtune_points[i][k] = value(at_temp("vco_vtune", i), k);
        invf2_points[i][k] = value(at_temp("vco_invf2", i), k);
        if (invf2_points[i][k] <= 0.0) $fatal(1, "model_vco: vco_invf2_t%0d %0d is not positive", i, k);
        if (k > 0 && vtune_points[i][k] <= vtune_points[i][k-1])
          $fatal(1, "model_vco: vco_vtune_t%0d is not ascending at %0d", i, k);
      end
      for (int k = 0; k < 6; k++) begin
        bit_weight[i][k] = value(at_temp("vco_bit", i), k);
        if (bit_weight[i][k] <= 0.0) $fatal(1, "model_vco: vco_bit_t%0d %0d is not positive", i, k);
      end
      track_weight[i] = value(at_temp("vco_track", i));
      if (track_weight[i] <= 0.0) $fatal(1, "model_vco: vco_track_t%0d is not positive", i);
    end
    cycles   = 0;
    fraction = 0.0;
    up       = 1'b0;
  endfunction

  // The tracking bank fills from track[0], so anything but a thermometer code is a wiring or logic fault.
  function automatic void set_controls(logic [5:0] new_code, logic [3:0] new_track, logic bias_up, real offset);
    assert ((new_track & (new_track + 4'd1)) == 4'd0)
    else $fatal(1, "model_vco: track %b is not a thermometer code", new_track);
    code      = new_code;
    track     = new_track;
    up        = bias_up;
    offset_hz = offset;
  endfunction

  function automatic int units(logic [3:0] bank);
    return int'(bank[0]) + int'(bank[1]) + int'(bank[2]) + int'(bank[3]);
  endfunction

  // Held flat beyond the fitted points, as the fit's own interpolation does
  function automatic real curve(int point, real vtune);
    int k = 0;
    real v;
    v = vtune < vtune_points[point][0] ? vtune_points[point][0] : vtune;
    v = v > vtune_points[point][points[point]-1] ? vtune_points[point][points[point]-1] : v;
    while (k < points[point] - 2 && v > vtune_points[point][k+1]) k++;
    return invf2_points[point][k] + (invf2_points[point][k+1] - invf2_points[point][k])
        * (v - vtune_points[point][k]) / (vtune_points[point][k+1] - vtune_points[point][k]);
  endfunction

  function automatic real inverse_square(real vtune, real temp);
    real sum = 0.0;
    for (int i = 0; i < 3; i++) begin
      real weight = temp_weight(temp, i);
      real x;
      if (weight == 0.0) continue;
      x = curve(i, vtune) + real'(units(track) - track_ref) * track_weight[i];
      for (int k = 0; k < 6; k++) x += real'(int'(code[k]) - ((code_ref >> k) & 1)) * bit_weight[i][k];
      sum += weight * x;
    end
    return sum;
  endfunction

  function automatic real frequency(real vtune, real temp);
    real x;
    if (!up) return 0.0;
    x = inverse_square(vtune, temp);
    assert (x > 0.0) else $fatal(1, "model_vco: code %0d, %0d units at %.3f V lies outside the fitted bank", code, units(track), vtune);
    return 1.0 / $sqrt(x) + offset_hz;
  endfunction

  function automatic void advance(real cycles_done);
    real total = fraction + cycles_done;
    longint whole = longint'($floor(total));
    cycles   += whole;
    fraction = total - real'(whole);
  endfunction

endmodule
