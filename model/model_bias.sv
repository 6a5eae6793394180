// Bias levels: vmid with the source resistances of its buffer and switches, enabled by en
module model_bias (
    output logic up,
    output real  vmid,
    output real  vmid_r,
    output real  vmid_r_zero
);
  import model_params::*;

  function automatic void init(real vdd);
    vmid   = value("vmid");
    vmid_r = value("vmid_r");
    vmid_r_zero = value("vmid_r_zero");
    if (vmid <= 0.0 || vmid >= vdd || vmid_r <= 0.0 || vmid_r_zero <= 0.0)
      $fatal(1, "model_bias: vmid %.3f V must lie inside the supply and vmid_r, vmid_r_zero be positive", vmid);
    up = 1'b0;
  endfunction

  function automatic void set_enable(logic en);
    up = en;
  endfunction

endmodule
