* fll_dev: helper charge per period, dead zone and activity flag
.include corner.spice
.include cells.spice

.param dly=0 en=1 vcp=0.6 seq=0

vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Vref ref_clk 0 pulse(0 {vdd} 3n 30p 30p 2.47n 5n)
Vdiv divpulse 0 pulse(0 {vdd} {3n+dly} 30p 30p 2.47n 5n)
Bdiv div32 0 v={seq}*v(divseq)+(1-{seq})*v(divpulse)

* error sequence for the activity flag, one comparison each 5 ns:
* 0, 1.0, 0.2, -1.0, -0.2, 0.6, 0, -0.6, 0.3, -2.0, 0 ns
Vseq divseq 0 pwl(0 0 3.000n 0 3.030n {vdd} 5.500n {vdd} 5.530n 0 9.000n 0 9.030n {vdd}
+ 11.500n {vdd} 11.530n 0 13.200n 0 13.230n {vdd} 15.700n {vdd} 15.730n 0 17.000n 0 17.030n {vdd}
+ 19.500n {vdd} 19.530n 0 22.800n 0 22.830n {vdd} 25.300n {vdd} 25.330n 0 28.600n 0 28.630n {vdd}
+ 31.100n {vdd} 31.130n 0 33.000n 0 33.030n {vdd} 35.500n {vdd} 35.530n 0 37.400n 0 37.430n {vdd}
+ 39.900n {vdd} 39.930n 0 43.300n 0 43.330n {vdd} 45.800n {vdd} 45.830n 0 46.000n 0 46.030n {vdd}
+ 48.500n {vdd} 48.530n 0 53.000n 0 53.030n {vdd} 55.500n {vdd} 55.530n 0)
Ven fll_en 0 {en*vdd}
Vcp cp_out 0 {vcp}
Xdut ref_clk div32 fll_en ibias cp_out fll_active vdd 0 fll

.option method=trap
.control
* charge per period against phase error
* The third comparison (ref edge at 13 ns) is measured, so the first two settle the ramps and the latch.
* Cases are cp_out at 0.6, 0.35 and 0.85 V with fll_en high, then 0.6 V with fll_en low.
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

* activity flag through the error sequence
alterparam seq = 1
alterparam dly = 0
alterparam vcp = 0.6
alterparam en = 1
reset
tran 10p 58n 0 50p
let k = 0
while k < 11
  let tq = 0.5n + 5n*k
  let ts = 5.4n + 5n*k
  meas tran q integ i(vcp) from=$&tq to=$&ts
  meas tran act find v(fll_active) at=$&ts
  let qfc = q*1e15
  let actv = act
  echo "seq comparison=$&k q_fc=$&qfc fll_active=$&actv"
  let k = k + 1
end
.endc
.end
