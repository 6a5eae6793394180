* vbn_dev: the core's bias at rest (headroom, gm balance, disabled current) and vbn's start from en
.include corner.spice
.include cells.spice

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n 0 10.1n {vdd})
vtune vtune_src 0 0.6
rtune vtune_src vtune 200
xbias en s1 s2 s3 s4 s5 s6 vbn vmid vlo vhi vdd 0 bias

* branch loads, the blocks' NMOS diodes
xd1 s1 s1 0 0 sg13_lv_nmos w=4u l=1u
xd2 s2 s2 0 0 sg13_lv_nmos w=4u l=1u
xd3 s3 s3 0 0 sg13_lv_nmos w=4u l=1u
xd4 s4 s4 0 0 sg13_lv_nmos w=4u l=1u
xd5 s5 s5 0 0 sg13_lv_nmos w=4u l=1u
xd6 s6 s6 0 0 sg13_lv_nmos w=4u l=1u

* core at code 30 on its own supply source
vcore vdd_core 0 {vdd}
xcore ta tb vtune vdd_core 0 vdd_core vdd_core vdd_core 0 0 0 0 0 vbn vdd_core 0 vco_core
xcoil ta tb 0 coil
.ic v(ta)=0.6 v(tb)=0.5

.option method=trap
.control
* at rest with en high
alter ven dc=1.2
op
echo "fig vbn $&v(vbn)"
echo "fig gate_off $&v(xcore.gate_off)"
let mo7_margin = @n.xbias.xmo7.nsg13_lv_pmos[vds] - @n.xbias.xmo7.nsg13_lv_pmos[vdss]
echo "fig mo7_margin $&mo7_margin"
let branch_ua = 1e6 * @n.xbias.xmo1.nsg13_lv_pmos[ids]
echo "fig branch_ua $&branch_ua"
let mn_margin = @n.xcore.xmn.nsg13_lv_nmos[vds] - @n.xcore.xmn.nsg13_lv_nmos[vdss]
echo "fig mn_margin $&mn_margin"
echo "fig mp_vsg $&@n.xcore.xmp.nsg13_lv_pmos[vgs]"
let gmrs1 = @n.xcore.xmp.nsg13_lv_pmos[gm] * (v(vdd_core) - v(xcore.src_p)) / (-i(vcore))
let gmrs2 = @n.xcore.xmn.nsg13_lv_nmos[gm] * v(xcore.src_n) / (-i(vcore))
let core_ma = -1000 * i(vcore)
echo "fig core_ma $&core_ma"
echo "fig gm1_rs1 $&gmrs1"
echo "fig gm2_rs2 $&gmrs2"

* disabled
alter ven dc=0
op
let off_ua = -1e6 * i(vcore)
echo "fig off_vbn $&v(vbn)"
echo "fig off_core_ua $&off_ua"

* start from en rising at 10 ns
reset
tran 5p 510n 0 5p uic
meas tran vfinal avg v(vbn) from=480n to=510n
let band = 0.01 * vfinal
meas tran settled when v(vbn)=vfinal-band cross=last
meas tran bypass_end when v(xbias.fast)=0.6 fall=1
let start_us = 1e6 * (settled - 10.05e-9)
let bypass_us = 1e6 * (bypass_end - 10.05e-9)
echo "fig start_vbn $&vfinal"
echo "fig start_us $&start_us"
echo "fig bypass_us $&bypass_us"
.endc
.end
