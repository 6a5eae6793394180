// Bias levels: vmid with the source resistance of its buffer and switch, enabled by en
module model_bias (
    output logic up,
    output real  vmid,
    output real  vmid_r
);
  import model_params::*;

  function automatic void init(real vdd);
    vmid   = value("vmid");
    vmid_r = value("vmid_r");
    if (vmid <= 0.0 || vmid >= vdd || vmid_r <= 0.0)
      $fatal(1, "model_bias: vmid %.3f V must lie inside the supply and vmid_r %.3g ohm be positive", vmid, vmid_r);
    up = 1'b0;
  endfunction

  function automatic void set_enable(logic en);
    up = en;
  endfunction

endmodule
