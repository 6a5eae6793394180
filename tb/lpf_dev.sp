* lpf_dev: switch resistance and ripple at lock with the detector
.include corner.spice
.include cells.spice
.param fref=200e6 tvco={1/(32*fref)} tdel=0
* lock phase in degrees after the rising zero crossing, from sspd_dev at each corner
.param phlock={vdd < 1.17 ? -22 : (vdd > 1.23 ? 10 : -3)}

vdd vdd 0 {vdd}

* loop closed, 10 uA from cp_out into a held vtune
von loop_on 0 {vdd}
itest 0 cp_a 10u
vtune vtune_a 0 0.6
vmida vmid_a 0 0.6
xclosed cp_a vtune_a vmid_a loop_on vdd 0 lpf

* loop open, 10 uA from vtune into vmid
voff loop_off 0 0
ipre 0 vtune_b 10u
vmidb vmid_b 0 0.6
xopen cp_b vtune_b vmid_b loop_off vdd 0 lpf

* detector into the filter at lock
vddpd vddpd 0 {vdd}
Ibias vdd ibias 50u
vpd pd_en 0 {vdd}
vref square 0 pulse(0 {vdd} {tdel+5*tvco} 100p 100p {0.5/fref-100p} {1/fref})
rsrc square ref_in 50
xbuf ref_in ref_clk clk_logic vdd 0 refbuf
cclk ref_clk 0 30f
clogic clk_logic 0 20f
vtank tank_src 0 sin(0.6 0.35 {1/tvco})
rtank tank_src tank_b 100
xpd tank_b ref_clk pd_en ibias cp_out vddpd 0 sspd
vmid vmid 0 0.6
xlpf cp_out vtune vmid loop_on vdd 0 lpf
cvar vtune 0 100f
vphase phase_target 0 {phlock}
.ic v(vtune)=0.6 v(xlpf.zero)=0.6 v(cp_out)=0.6

* 1 Tohm shunts let the ff_m40C_1v26 transient find its operating point
.option method=trap rshunt=1e12
.tran 3p 70n

.control
foreach level 0.3 0.45 0.6 0.75 0.9
  alter vtune dc = $level
  alter vmidb dc = $level
  op
  let rloop = (v(cp_a) - v(vtune_a))/10u
  let rpre = (v(vtune_b) - v(vmid_b))/10u
  echo "switch $level rloop $&rloop rpre $&rpre"
end
alter vtune dc = 0.6
alter vmidb dc = 0.6

* find the sampling phase at tdel = 0, then move to the lock phase
let target = v(phase_target)
set target = "$&target"
let tvco = 1/6.4e9
set tvco = "$&tvco"
tran 3p 70n 60n
let half = 0.5*v(vdd)[length(v(vdd))-1]
set half = "$&half"
meas tran tedge when v(ref_clk)=$half rise=1 td=64n
let tz = tedge - $tvco
meas tran tzc when v(tank_b)=0.6 rise=1 td=$&tz
let phase0 = 360*(tedge - tzc)/$tvco
let shift = ($target - phase0)/360
let shift = shift - floor(shift)
let newdel = shift*$tvco
alterparam tdel = $&newdel
reset
tran 3p 70n

* ripple with the slow drift taken out
meas tran tedge when v(ref_clk)=$half rise=1 td=60n
let tz = tedge - $tvco
meas tran tzc when v(tank_b)=0.6 rise=1 td=$&tz
let phase = 360*(tedge - tzc)/$tvco
let phase = phase - 360*floor((phase + 180)/360)
meas tran vstart find v(vtune) at=1n
meas tran vt1 avg v(vtune) from=50n to=55n
meas tran vt2 avg v(vtune) from=60n to=65n
let drift = (vt2 - vt1)/10n
let detr = v(vtune) - drift*(time - 65n)
meas tran dmax max detr from=65n to=70n
meas tran dmin min detr from=65n to=70n
let ripple_pp_mv = 1e3*(dmax - dmin)
let drift_mv_us = drift*1e-3
print phase vstart vt2 drift_mv_us ripple_pp_mv
fourier 200e6 detr
.endc
.end
