* wincmp_dev: window comparator trip points, hysteresis, delay and load on vtune
.include corner.spice
.include cells.spice

.param vlo=0.35 vhi=0.85

vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Vlo vlo 0 {vlo}
Vhi vhi 0 {vhi}
Xdut vtune vlo vhi ibias win_lo win_hi vdd 0 wincmp

* slow ramps across each threshold, then steps with 20 mV overdrive
Vtune vtune 0 dc 0.6 ac 1 pwl(0 0.30 20u 0.40 40u 0.30 41u 0.80 61u 0.90 81u 0.80 82u 0.6
+ 84u 0.6 84.001u 0.33 86u 0.33 86.001u 0.6 88u 0.6 88.001u 0.87 90u 0.87 90.001u 0.6 92u 0.6)

.option method=gear
.control
op
let idd = -i(vdd)*1e6
echo "row supply_ua_at_0v6=$&idd"

foreach level 0.33 0.37 0.6 0.83 0.87
  alter @vtune[dc] = $level
  ac lin 1 1meg 1meg
  let cin = -imag(i(vtune))/(2*pi*1e6)*1e15
  echo "row cin_ff_at_$level=$&cin"
end
alter @vtune[dc] = 0.6

tran 2n 92u 0 10n
let half = vdd/2
meas tran lo_rise find v(vtune) when v(win_lo)=half fall=1
meas tran lo_fall find v(vtune) when v(win_lo)=half rise=1
meas tran hi_rise find v(vtune) when v(win_hi)=half rise=1
meas tran hi_fall find v(vtune) when v(win_hi)=half fall=1
let lo_hys = (lo_rise-lo_fall)*1e3
let lo_off = ((lo_rise+lo_fall)/2-0.35)*1e3
let hi_hys = (hi_rise-hi_fall)*1e3
let hi_off = ((hi_rise+hi_fall)/2-0.85)*1e3
echo "row lo: trip_rising_v=$&lo_rise trip_falling_v=$&lo_fall hysteresis_mv=$&lo_hys offset_mv=$&lo_off"
echo "row hi: trip_rising_v=$&hi_rise trip_falling_v=$&hi_fall hysteresis_mv=$&hi_hys offset_mv=$&hi_off"

meas tran t_lo_on when v(win_lo)=half rise=2
meas tran t_lo_off when v(win_lo)=half fall=3
meas tran t_hi_on when v(win_hi)=half rise=2
meas tran t_hi_off when v(win_hi)=half fall=2
let d_lo_on = (t_lo_on-84u)*1e9
let d_lo_off = (t_lo_off-86u)*1e9
let d_hi_on = (t_hi_on-88u)*1e9
let d_hi_off = (t_hi_off-90u)*1e9
echo "row delay_ns: lo_on=$&d_lo_on lo_off=$&d_lo_off hi_on=$&d_hi_on hi_off=$&d_hi_off"
meas tran idd_avg avg i(vdd) from=0 to=92u
let idd_ua = -idd_avg*1e6
echo "row supply_ua_avg=$&idd_ua"
.endc
.end
