* fll_dev: helper charge per period, dead zone and activity flag
.include corner.spice
.include cells.spice

.param dly=0 en=1 vcp=0.6

vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Vref ref_clk 0 pulse(0 {vdd} 3n 30p 30p 2.47n 5n)
Vdiv div32 0 pulse(0 {vdd} {3n+dly} 30p 30p 2.47n 5n)
Ven fll_en 0 {en*vdd}
Vcp cp_out 0 {vcp}
Xdut ref_clk div32 fll_en ibias cp_out fll_active vdd 0 fll

.option method=trap
.control
set wr_singlescale
echo "corner: vdd and temperature from corner.spice"

* charge per period against phase error
* The third comparison (ref edge at 13 ns) is measured, so the first two settle the ramps and the latch.
foreach case 1 2 3 4
  set list = ( -2 -1 -0.5 -0.3 0 0.3 0.5 1 2 )
  if $case = 1
    set list = ( -2 -1.5 -1 -0.8 -0.6 -0.55 -0.5 -0.475 -0.45 -0.425 -0.4 -0.375 -0.35 -0.325 -0.3 -0.25 -0.2 -0.1 0 0.1 0.2 0.25 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5 0.55 0.6 0.8 1 1.5 2 )
    alterparam vcp = 0.6
    alterparam en = 1
  end
  if $case = 2
    alterparam vcp = 0.35
  end
  if $case = 3
    alterparam vcp = 0.85
  end
  if $case = 4
    alterparam vcp = 0.6
    alterparam en = 0
  end
  foreach d $list
    alterparam dly = {$d*1e-9}
    reset
    tran 10p 16n 0 50p
    meas tran q integ i(vcp) from=10.5n to=15.5n
    meas tran isup avg i(vdd) from=10.5n to=15.5n
    meas tran act find v(fll_active) at=15.4n
    let qfc = q*1e15
    let iua = -isup*1e6
    let actv = act
    let vcpv = v(cp_out)[0]
    let env = v(fll_en)[0]
    echo "row case=$case vcp=$&vcpv en=$&env dly_ns=$d q_fc=$&qfc idd_ua=$&iua fll_active=$&actv"
    destroy all
  end
end
.endc
.end
