* lpf_dev: filter values, switch resistance and leakage, precharge from the bias block, ripple at lock
.include corner.spice
.include cells.spice
.param fref=200e6 tvco={1/(32*fref)} tdel=0
* set ripple=1 to run the detector at lock (about 2 CPU-minutes)
.param ripple=0
* lock phase in degrees after the rising zero crossing, from sspd_dev at each corner
.param phlock={vdd < 1.17 ? -22 : (vdd > 1.23 ? 10 : -3)}

vdd vdd 0 {vdd}
vflag ripple_flag 0 {ripple}

von loop_on 0 {vdd}

.if (ripple == 0)
* filter as in the loop, AC current into vtune
iac 0 vt_ac dc 0 ac 1
vmidac vmid_ac 0 0.6
xac cp_ac vt_ac vmid_ac loop_on vdd 0 lpf
vtac_dc vt_bias 0 0.6
ltac_dc vt_bias vt_ac 1e6

* loop closed, 10 uA from cp_out into a held vtune
itest 0 cp_a 10u
vtune vtune_a 0 0.6
vmida vmid_a 0 0.6
xclosed cp_a vtune_a vmid_a loop_on vdd 0 lpf

* loop closed, leakage into the filter at the window edges
vmidl vmid_l 0 0.6
vtlo vt_lo 0 0.35
vthi vt_hi 0 0.85
xleaklo cp_lo vt_lo vmid_l loop_on vdd 0 lpf
xleakhi cp_hi vt_hi vmid_l loop_on vdd 0 lpf
ccplo cp_lo 0 30f
ccphi cp_hi 0 30f

* precharge from the bias block, loop_en from a logic buffer
vlen len_src 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 500n 0 500.05n {vdd})
xlen loop_en len_src vdd 0 sg13g2_buf_2
xbias0 vdd b01 b02 b03 b04 b05 b06 vbn0 vmid0 vlo0 vhi0 vdd 0 bias
xpre0 cp0 vt0 vmid0 loop_en vdd 0 lpf
xbias1 vdd b11 b12 b13 b14 b15 b16 vbn1 vmid1 vlo1 vhi1 vdd 0 bias
xpre1 cp1 vt1 vmid1 loop_en vdd 0 lpf
ccp0 cp0 0 30f
ccp1 cp1 0 30f
.ic v(vt0)=0 v(xpre0.zero)=0 v(cp0)=0 v(vt1)={vdd} v(xpre1.zero)={vdd} v(cp1)={vdd}

* precharge source resistance, DC steps into vtune and into the C1 node
voff loop_off 0 0
iprobe 0 vt_r 0
izprobe 0 xr.zero 0
xbiasr vdd r1 r2 r3 r4 r5 r6 vbnr vmid_r vlor vhir vdd 0 bias
xr cp_r vt_r vmid_r loop_off vdd 0 lpf
vmids vmid_s 0 0.6
isprobe 0 vt_s 0
izsprobe 0 xs.zero 0
xs cp_s vt_s vmid_s loop_off vdd 0 lpf
.endif

* detector into the filter at lock
.if (ripple == 1)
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
.endif

* 1 Tohm shunts let the ff_m40C_1v26 transient find its operating point
.option method=trap rshunt=1e12

.control
op
set ripple_mode = "$&v(ripple_flag)"
if $ripple_mode < 0.5
  * filter values from the admittance at vtune
  ac lin 1 1k 1k
  let w = 2*pi*1e3
  let ctotal = imag(1/v(vt_ac))/w
  ac lin 1 100meg 100meg
  let w = 2*pi*1e8
  let y = 1/v(vt_ac)
  let rfilt = 1/real(y)
  let c2 = imag(y)/w
  let c1 = ac1.ctotal - c2
  let c2 = c2 - c1/(1 + (w*rfilt*c1)^2)
  let c1 = ac1.ctotal - c2
  echo "fig lpf_r $&rfilt"
  echo "fig lpf_c1 $&c1"
  echo "fig lpf_c2 $&c2"

  * loop switch, and leakage into the filter with loop_en high
  op
  let leak = abs(i(vtlo))
  if abs(i(vthi)) > leak
    let leak = abs(i(vthi))
  end
  echo "fig leak_a $&leak"
  set rloop_max = 0
  foreach level 0.3 0.45 0.6 0.75 0.9
    alter vtune dc = $level
    op
    let rloop = (v(cp_a) - v(vtune_a))/10u
    echo "switch $level rloop $&rloop"
    if rloop > $rloop_max
      set rloop_max = "$&rloop"
    end
  end
  echo "fig rloop_max $rloop_max"
  alter vtune dc = 0.6

  * precharge source resistance seen from vtune and from the C1 node
  op
  set vt_rest = "$&v(vt_r)"
  set zero_rest = "$&v(xr.zero)"
  alter iprobe dc = 1u
  op
  let rsource = (v(vt_r) - $vt_rest)/1u
  echo "fig vmid_r $&rsource"
  alter iprobe dc = 0
  alter izprobe dc = 1u
  op
  let rzero = (v(xr.zero) - $zero_rest)/1u
  echo "fig vmid_r_zero $&rzero"
  alter izprobe dc = 0

  * the precharge switches alone, from an ideal 0.6 V
  alter isprobe dc = 1u
  op
  let rswitch = v(vt_s)/1u - 0.6/1u
  echo "fig rpre_vtune $&rswitch"
  alter isprobe dc = 0
  alter izsprobe dc = 1u
  op
  let rswitch = v(xs.zero)/1u - 0.6/1u
  echo "fig rpre_zero $&rswitch"
  alter izsprobe dc = 0

  * precharge from 0 V and from vdd, then the step when loop_en rises at 500 ns
  tran 0.5n 700n 0 0.5n
  meas tran vmid0_end find v(vmid0) at=495n
  meas tran vmid1_end find v(vmid1) at=495n
  let error0 = abs(v(vt0) - vmid0_end)
  let error1 = abs(v(vt1) - vmid1_end)
  meas tran last0 when error0=0.01 cross=last from=100n to=495n
  meas tran last1 when error1=0.01 cross=last from=100n to=495n
  meas tran edge when v(loop_en)=0.5*v(vdd) fall=1
  let settle0 = last0 - edge
  let settle1 = last1 - edge
  echo "fig vmid_precharge $&vmid0_end"
  echo "fig settle_from_0_s $&settle0"
  echo "fig settle_from_vdd_s $&settle1"
  meas tran before avg v(vt0) from=480n to=498n
  meas tran after avg v(vt0) from=600n to=700n
  meas tran dip min v(vt0) from=498n to=530n
  meas tran bump max v(vt0) from=498n to=530n
  let step = after - before
  let excursion = max(abs(dip - before), abs(bump - before))
  echo "fig edge_step_v $&step"
  echo "fig edge_peak_v $&excursion"
else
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
  meas tran vt1 avg v(vtune) from=50n to=55n
  meas tran vt2 avg v(vtune) from=60n to=65n
  let drift = (vt2 - vt1)/10n
  let detr = v(vtune) - drift*(time - 65n)
  meas tran dmax max detr from=65n to=70n
  meas tran dmin min detr from=65n to=70n
  let ripple_pp_mv = 1e3*(dmax - dmin)
  let drift_mv_us = drift*1e-3
  print phase vt2 drift_mv_us ripple_pp_mv
  fourier 200e6 detr
end
.endc
.end
