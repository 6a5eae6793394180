* sspd_dev: detector current against sampling phase
.include corner.spice
.include cells.spice
.param fref=200e6 tvco={1/(32*fref)} tdel=0 vcp=0.6 atank=0.35

* supplies and bias
vdd vdd 0 {vdd}
vddpd vddpd 0 {vdd}
Ibias vdd ibias 50u
vpd pd_en 0 {vdd}
vcp cp_out 0 {vcp}

* reference path
vref square 0 pulse(0 {vdd} {tdel} 100p 100p {0.5/fref-100p} {1/fref})
rsrc square ref_in 50
xbuf ref_in ref_clk clk_logic vdd 0 refbuf
cclk ref_clk 0 30f
clogic clk_logic 0 20f

* tank, exactly 32 times the reference
vtank tank_src 0 sin(0.6 {atank} {1/tvco})
rtank tank_src tank_b 100

xpd tank_b ref_clk pd_en ibias cp_out vddpd 0 sspd

.option method=trap
.tran 3p 80n

.control
let tvco = 1/6.4e9
set tvco = "$&tvco"

* reference run at tdel = 0
run
let half = 0.5*v(vdd)[length(v(vdd))-1]
set half = "$&half"
meas tran tedge when v(ref_clk)=$half rise=1 td=70n
let tz = tedge - tvco
meas tran tzc when v(tank_b)=0.6 rise=1 td=$&tz
let phase0 = 360*(tedge - tzc)/tvco
set phase0 = "$&phase0"

* follower amplitude and cell current
meas tran fomax max v(xpd.fo) from=60n to=80n
meas tran fomin min v(xpd.fo) from=60n to=80n
meas tran ipd avg i(vddpd) from=60n to=80n
let famp = (fomax - fomin)/2
let ipd_ua = -1e6*ipd
print famp ipd_ua phase0

* phase sweep, positive phase samples after the rising zero crossing
foreach target -180 -90 -30 -10 0 10 30 90
  let shift = ($target - $phase0)/360
  let shift = shift - floor(shift)
  let newdel = shift*$tvco
  alterparam tdel = $&newdel
  reset
  run
  meas tran tedge when v(ref_clk)=$half rise=1 td=70n
  let tz = tedge - $tvco
  meas tran tzc when v(tank_b)=0.6 rise=1 td=$&tz
  let phase = 360*(tedge - tzc)/$tvco
  let phase = phase - 360*floor((phase + 180)/360)
  meas tran icp avg i(vcp) from=60n to=80n
  let icp_ua = 1e6*icp
  echo "point $target $&phase $&icp_ua"
end
.endc
.end
