* raw reader case, run by make_raw.sh with the kit at tt into noise_names.raw
* The PSP device names two generators flicker, and the rppd's generators have spaces in their names.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
Vdd vdd 0 1.2
Vin in 0 dc 0.6 ac 1
XM1 out in 0 0 sg13_lv_nmos w=2u l=0.13u
XR1 vdd out 0 rppd w=0.5u l=10u
Rload out 0 100k

.option sparse
.control
op
set sqrnoise
noise v(out) vin dec 1 1e4 1e6 1
set filetype=ascii
setplot noise1
write noise_names.raw
set appendwrite
setplot noise2
write noise_names.raw
.endc
.end
