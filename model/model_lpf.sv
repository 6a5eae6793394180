// Loop filter: series R with C1 from vtune to ground, C2 on vtune, the loop switch and the precharge.
// Both node voltages are advanced exactly for a constant pump current over a step, from the
// matrix exponential of the two-node network. With loop_en low the pump is cut off and both
// capacitors charge toward vmid, each through its own switch and the buffer.
module model_lpf (
    output real vtune,
    output real vzero
);
  import model_params::*;

  logic loop_en;
  logic pump_en;
  logic bias_up;
  real  vdd;
  real  vmid;
  real  vmid_r;
  real  vmid_r_zero;

  real r;
  real c1;
  real c2;

  // result of the last compute, taken by commit()
  real next_vtune;
  real next_vzero;
  real mean_vtune;
  real delivered;

  function automatic void init();
    r  = value("lpf_r");
    c1 = value("lpf_c1");
    c2 = value("lpf_c2");
    if (r <= 0.0 || c1 <= 0.0 || c2 <= 0.0) $fatal(1, "model_lpf: lpf_r, lpf_c1 and lpf_c2 must be positive");
    loop_en = 1'b0;
    pump_en = 1'b0;
    bias_up = 1'b0;
  endfunction

  function automatic void set_controls(logic loop, logic pump, logic up, real supply, real mid, real mid_r,
                                       real mid_r_zero);
    loop_en = loop;
    pump_en = pump;
    bias_up = up;
    vdd     = supply;
    vmid    = mid;
    vmid_r  = mid_r;
    vmid_r_zero = mid_r_zero;
  endfunction

  // h0 = exp(l t), h1 = its integral over [0, t], h2 = the integral of h1
  function automatic real h0(real l, real t);
    return $exp(l * t);
  endfunction

  function automatic real h1(real l, real t);
    real x = l * t;
    if (x > -1e-2 && x < 1e-2) return t * (1.0 + x / 2.0 + x * x / 6.0 + x * x * x / 24.0 + x * x * x * x / 120.0);
    return ($exp(x) - 1.0) / l;
  endfunction

  function automatic real h2(real l, real t);
    real x = l * t;
    if (x > -1e-2 && x < 1e-2) return t * t * (0.5 + x / 6.0 + x * x / 24.0 + x * x * x / 120.0 + x * x * x * x / 720.0);
    return ($exp(x) - 1.0 - x) / (l * l);
  endfunction

  // Solve x' = A x + u for the nodes x = (vzero, vtune) over dt with the pump current held.
  // A function of A is alpha I + beta A by Sylvester's formula; the two eigenvalues of this network
  // are real and at least 2 sqrt(ab) apart, so the formula never divides by a small difference.
  function automatic void compute(real dt, real current);
    real a = 1.0 / (r * c1);
    real b = 1.0 / (r * c2);
    real precharge = (!loop_en && bias_up) ? 1.0 : 0.0;
    real p = precharge / (vmid_r_zero * c1);
    real q = precharge / (vmid_r * c2);
    real i_in = loop_en ? current : 0.0;
    real a11 = -(a + p), a12 = a, a21 = b, a22 = -(b + q);
    real u1 = p * vmid;
    real u2 = q * vmid + i_in / c2;
    real trace = a11 + a22;
    real det = a * q + p * b + p * q;
    real l_fast = (trace - $sqrt(trace * trace - 4.0 * det)) / 2.0;
    real l_slow = det / l_fast;
    real gap = l_slow - l_fast;
    real e_alpha, e_beta, f_alpha, f_beta, s_alpha, s_beta;
    real ax1, ax2, au1, au2;

    assert (!(pump_en && !loop_en) || dt == 0.0)
    else $fatal(1, "model_lpf: a pump is enabled while the loop switch is open");

    e_beta  = (h0(l_slow, dt) - h0(l_fast, dt)) / gap;
    e_alpha = (l_slow * h0(l_fast, dt) - l_fast * h0(l_slow, dt)) / gap;
    f_beta  = (h1(l_slow, dt) - h1(l_fast, dt)) / gap;
    f_alpha = (l_slow * h1(l_fast, dt) - l_fast * h1(l_slow, dt)) / gap;
    s_beta  = (h2(l_slow, dt) - h2(l_fast, dt)) / gap;
    s_alpha = (l_slow * h2(l_fast, dt) - l_fast * h2(l_slow, dt)) / gap;

    ax1 = a11 * vzero + a12 * vtune;
    ax2 = a21 * vzero + a22 * vtune;
    au1 = a11 * u1 + a12 * u2;
    au2 = a21 * u1 + a22 * u2;

    next_vzero = e_alpha * vzero + e_beta * ax1 + f_alpha * u1 + f_beta * au1;
    next_vtune = e_alpha * vtune + e_beta * ax2 + f_alpha * u2 + f_beta * au2;
    mean_vtune = dt > 0.0 ? (f_alpha * vtune + f_beta * ax2 + s_alpha * u2 + s_beta * au2) / dt : vtune;
    delivered  = i_in * dt;
  endfunction

  function automatic void commit();
    vzero = next_vzero;
    vtune = next_vtune;
    assert (vtune >= 0.0 && vtune <= vdd && vzero >= 0.0 && vzero <= vdd)
    else $fatal(1, "model_lpf: vtune %.4f V or the C1 node %.4f V lies outside the rails", vtune, vzero);
  endfunction

  function automatic void set(real new_vtune, real new_vzero);
    vtune = new_vtune;
    vzero = new_vzero;
  endfunction

endmodule
