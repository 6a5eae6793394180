* clock path development bench: vcobuf, div2, divtspc and outbuf in a chain
.include corner.spice
.include cells.spice
* 1 Gohm shunts hold the TSPC stages' floating nodes, without which the ss_m40C_1v14 operating point fails
.option method=trap rshunt=1e9
.param amp=0.30 fin=6.4e9 ibias_out=50u

* supplies, one a cell
vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vdiv vdd_div 0 {vdd}
vtspc vdd_tspc 0 {vdd}
vout vdd_out 0 {vdd}
Ibias_buf vdd ibias_buf 50u
Ibias_div vdd ibias_div 50u
Ibias_out vdd ibias_out {ibias_out}

* tank stimulus, anti-phase through 100 ohm
Va source_a 0 dc 0.6 sin(0.6 {amp} {fin} 0 0 0)
Vb source_b 0 dc 0.6 sin(0.6 {amp} {fin} 0 0 180)
Rsource_a source_a tank_a 100
Rsource_b source_b tank_b 100

* chain
Xbuffer tank_a tank_b ibias_buf cml_p cml_n vdd_buf 0 vcobuf
Xdivider cml_p cml_n ibias_div clk_div2 vdd_div 0 div2
Vrst div_rst 0 0
Xtspc clk_div2 div_rst div32 div128 vdd_tspc 0 divtspc
Xout cml_p cml_n ibias_out clk_out_p clk_out_n vdd_out 0 outbuf

* next-stage loads
Cout_p clk_out_p 0 50f
Cout_n clk_out_n 0 50f
C32 div32 0 10f
C128 div128 0 10f

.control
* outbuf amplifiers at rest, at the design current and at the 84 uA that the bias start-up leak gives
foreach current 50u 84u
  alterparam ibias_out = $current
  reset
  op
  echo "RESULT outbuf at rest, ibias $current"
  let vds_amp1 = @n.xout.xamp1_p.nsg13_lv_nmos[vds]
  let vdsat_amp1 = @n.xout.xamp1_p.nsg13_lv_nmos[vdss]
  let ma_amp1 = 1000 * @n.xout.xamp1_p.nsg13_lv_nmos[ids]
  let vds_amp2 = @n.xout.xamp2_p.nsg13_lv_nmos[vds]
  let vdsat_amp2 = @n.xout.xamp2_p.nsg13_lv_nmos[vdss]
  let ma_amp2 = 1000 * @n.xout.xamp2_p.nsg13_lv_nmos[ids]
  let vds_amp3 = @n.xout.xamp3_p.nsg13_lv_nmos[vds]
  let vdsat_amp3 = @n.xout.xamp3_p.nsg13_lv_nmos[vdss]
  let ma_amp3 = 1000 * @n.xout.xamp3_p.nsg13_lv_nmos[ids]
  let margin_amp1 = vds_amp1 - vdsat_amp1
  let margin_amp2 = vds_amp2 - vdsat_amp2
  let margin_amp3 = vds_amp3 - vdsat_amp3
  print vds_amp1 vdsat_amp1 margin_amp1 ma_amp1
  print vds_amp2 vdsat_amp2 margin_amp2 ma_amp2
  print vds_amp3 vdsat_amp3 margin_amp3 ma_amp3
end
alterparam ibias_out = 50u
setplot const

set amps = ( 0.30 0.30 0.22 0.45 0.30 0.30 )
set freqs = ( 6.4e9 6.56e9 6.4e9 6.4e9 5.8e9 7.0e9 )
let tstop = 84n
let start = 24n
let case = 1
while case <= 6
  set amp = $amps[$&case]
  set fin = $freqs[$&case]
  alterparam amp = $amp
  alterparam fin = $fin
  reset
  tran 3p $&tstop 0 3p
  let fin = $fin
  let period = 1 / fin
  let vsup = v(vdd)[0]
  let mid = vsup / 2
  let tank_diff = v(tank_a) - v(tank_b)
  let cml_diff = v(cml_n) - v(cml_p)
  let slave_diff = v(xdivider.slave_p) - v(xdivider.slave_n)

* supply currents
  meas tran i_vcobuf avg i(vbuf) from=$&start to=$&tstop
  meas tran i_div2 avg i(vdiv) from=$&start to=$&tstop
  meas tran i_divtspc avg i(vtspc) from=$&start to=$&tstop
  meas tran i_outbuf avg i(vout) from=$&start to=$&tstop

* divided clocks against the input
* The ratios carry a few ps of drift from AC couplings still settling after 24 ns.
* A missed input cycle would show as 32 + 1/n32 or more.
  meas tran t32_first when v(div32)=$&mid rise=1 from=$&start
  meas tran t32_last when v(div32)=$&mid rise=last
  meas tran t128_first when v(div128)=$&mid rise=1 from=$&start
  meas tran t128_last when v(div128)=$&mid rise=last
  let n32 = floor((t32_last - t32_first) * fin / 32 + 0.5)
  let n128 = floor((t128_last - t128_first) * fin / 128 + 0.5)
  let ratio32 = (t32_last - t32_first) * fin / n32
  let ratio128 = (t128_last - t128_first) * fin / n128

* clk_div2 duty
  meas tran duty_rise2 when v(clk_div2)=$&mid rise=last
  meas tran duty_fall when v(clk_div2)=$&mid fall=last to=$&duty_rise2
  meas tran duty_rise1 when v(clk_div2)=$&mid rise=last to=$&duty_fall
  let duty = (duty_fall - duty_rise1) / (duty_rise2 - duty_rise1)

* clk_out duty over its last period, and both outputs kept for a closer look
  meas tran out_rise2 when v(clk_out_p)=$&mid rise=last
  meas tran out_fall when v(clk_out_p)=$&mid fall=last to=$&out_rise2
  meas tran out_rise1 when v(clk_out_p)=$&mid rise=last to=$&out_fall
  let out_duty_pct = 100 * (out_fall - out_rise1) / (out_rise2 - out_rise1)
  set outfile = "clk_out_$&case"
  write {$outfile}.raw v(clk_out_p) v(clk_out_n)

* tank_a to div32, walked back one stage at a time
  meas tran walk32 when v(div32)=$&mid rise=last
  meas tran walk16 when v(xtspc.div16)=$&mid rise=last to=$&walk32
  meas tran walk8 when v(xtspc.div8)=$&mid rise=last to=$&walk16
  meas tran walk4 when v(xtspc.div4)=$&mid rise=last to=$&walk8
  meas tran walk2 when v(clk_div2)=$&mid rise=last to=$&walk4
  meas tran walk_slave when slave_diff=0 fall=last to=$&walk2
  meas tran walk_cml when cml_diff=0 rise=last to=$&walk_slave
  meas tran buffer_tank when tank_diff=0 fall=1 from=$&start
  meas tran buffer_cml when cml_diff=0 rise=1 from=$&buffer_tank
  let walk_limit = walk_cml - (buffer_cml - buffer_tank)
  meas tran walk_tank when tank_diff=0 rise=last to=$&walk_limit
  let delay32 = walk32 - walk_tank

* outbuf levels over the last 40 cycles
  let low_p = 0
  let high_p = vsup
  let low_n = 0
  let high_n = vsup
  let cycle = 0
  while cycle < 40
    let from = tstop - (cycle + 1) * period
    let to = tstop - cycle * period
    meas tran cycle_low_p min v(clk_out_p) from=$&from to=$&to
    meas tran cycle_high_p max v(clk_out_p) from=$&from to=$&to
    meas tran cycle_low_n min v(clk_out_n) from=$&from to=$&to
    meas tran cycle_high_n max v(clk_out_n) from=$&from to=$&to
    let low_p = max(low_p, cycle_low_p)
    let high_p = min(high_p, cycle_high_p)
    let low_n = max(low_n, cycle_low_n)
    let high_n = min(high_n, cycle_high_n)
    let cycle = cycle + 1
  end
  let low_pct = 100 * max(low_p, low_n) / vsup
  let high_pct = 100 * min(high_p, high_n) / vsup

  let ma_vcobuf = -1000 * i_vcobuf
  let ma_div2 = -1000 * i_div2
  let ma_divtspc = -1000 * i_divtspc
  let ma_outbuf = -1000 * i_outbuf
  let duty_pct = 100 * duty
  let delay_ps = 1e12 * delay32
  echo "RESULT amp $amp fin $fin"
  print ma_vcobuf ma_div2 ma_divtspc ma_outbuf
  print n32 ratio32 n128 ratio128 duty_pct delay_ps
  print low_p high_p low_n high_n low_pct high_pct out_duty_pct
  let case = case + 1
end
.endc
.end
