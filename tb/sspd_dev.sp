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
vref square 0 pulse(0 {vdd} {tdel+5*tvco} 100p 100p {0.5/fref-100p} {1/fref})
rsrc square ref_in 50
xbuf ref_in ref_clk clk_logic vdd 0 refbuf
cclk ref_clk 0 30f
clogic clk_logic 0 20f

* tank, exactly 32 times the reference
vtank tank_src 0 sin(0.6 {atank} {1/tvco})
rtank tank_src tank_b 100

xpd tank_b ref_clk pd_en ibias cp_out vddpd 0 sspd

* 1 Gohm shunts let the ff_m40C_1v26 transient find its operating point. With 1 Tohm it failed there
* once the mirrors were lengthened. The shunts take under 1 nA from a node, which the Kpd chord cancels.
.option method=trap rshunt=1e9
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
foreach target -180 -90 -20 -10 0 10 20 90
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
  if $target = -10
    set early_phase = "$&phase"
    set early_ua = "$&icp_ua"
  end
  if $target = 10
    set late_phase = "$&phase"
    set late_ua = "$&icp_ua"
  end
end

* Kpd as the chord from -10 to 10 degrees, positive for a working detector. Each run has its own plot,
* so the two points are carried over in variables.
let kpd_ua_per_rad = ($early_ua - $late_ua)/(($late_phase - $early_phase)*pi/180)
print kpd_ua_per_rad

* balanced offset and edge charge with the tank at its DC level
alterparam atank = 0
alterparam tdel = 0
reset
run
meas tran ibal avg i(vcp) from=60n to=80n
meas tran ton when v(ref_clk)=$half rise=1 td=70n
meas tran toff when v(ref_clk)=$half fall=1 td=70n
let t1 = ton - 20p
let t2 = ton + 230p
let t3 = ton + 2n
let t4 = toff - 20p
let t5 = toff + 230p
let t6 = toff + 2n
meas tran qon integ i(vcp) from=$&t1 to=$&t2
meas tran qoff integ i(vcp) from=$&t4 to=$&t5
meas tran qoff_tail integ i(vcp) from=$&t5 to=$&t6
meas tran qcycle integ i(vcp) from=70n to=75n
let ibal_ua = 1e6*ibal
let qon_fc = 1e15*qon
let qoff_fc = 1e15*qoff
let qtail_fc = 1e15*qoff_tail
let qcycle_fc = 1e15*qcycle
print ibal_ua qon_fc qoff_fc qtail_fc qcycle_fc
.endc
.end
