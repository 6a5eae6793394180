* sspd_load_dev: the detector's load on tank_b with the sampler tracking and holding
.include corner.spice
.include cells.spice
.param clk=0

vdd vdd 0 {vdd}
Ibias vdd ibias 50u
vpd pd_en 0 {vdd}
vcp cp_out 0 0.6
vclk ref_clk 0 {clk*vdd}
vtank tank_b 0 dc 0.55 ac 1

xpd tank_b ref_clk pd_en ibias cp_out vdd 0 sspd

* A held node has no DC path, so 10 Mohm to the follower mean sets its operating point. At 6.4 GHz
* they are open.
rhold xpd.hold xpd.fm 10meg
rhold_ref xpd.hold_ref xpd.fm 10meg
rpark xpd.park xpd.fm 10meg
.option rshunt=1e9

.control
* track, ref_clk low
op
ac lin 1 6.4e9 6.4e9
let c_track = imag(-i(vtank))/(2*pi*6.4e9)
let g_track = real(-i(vtank))
set c_track = "$&c_track"
set g_track = "$&g_track"

* hold, ref_clk high
alterparam clk = 1
reset
op
ac lin 1 6.4e9 6.4e9
let c_hold = imag(-i(vtank))/(2*pi*6.4e9)
let g_hold = real(-i(vtank))

* Every fF of difference moves the oscillator by about 1.3 MHz while the sampler tracks.
let c_track_ff = 1e15*$c_track
let c_hold_ff = 1e15*c_hold
let dc_ff = 1e15*($c_track - c_hold)
let dg_us = 1e6*($g_track - g_hold)
print c_track_ff c_hold_ff dc_ff dg_us
.endc
.end
