* bias_dev: tuning levels, VCO gate bias, supply current, start-up and vmid buffer stability
.include corner.spice
.include cells.spice

vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}

* one bias enabled throughout, a second one enabled at 20 ns through a logic buffer
xdut vdd_dut sspd vcobuf div2 fll outbuf wincmp vbn vmid vlo vhi vdd_dut 0 bias
ven en_src 0 pwl(0 0 20n 0 20.05n {vdd})
xen en en_src vdd 0 sg13g2_buf_1
xstart en s1 s2 s3 s4 s5 s6 vbn_s vmid_s vlo_s vhi_s vdd 0 bias

* branch loads, the blocks' NMOS diodes
xd1 sspd sspd 0 0 sg13_lv_nmos w=4u l=1u
xd2 vcobuf vcobuf 0 0 sg13_lv_nmos w=4u l=1u
xd3 div2 div2 0 0 sg13_lv_nmos w=4u l=1u
xd4 fll fll 0 0 sg13_lv_nmos w=4u l=1u
xd5 outbuf outbuf 0 0 sg13_lv_nmos w=4u l=1u
xd6 wincmp wincmp 0 0 sg13_lv_nmos w=4u l=1u
xs1 s1 s1 0 0 sg13_lv_nmos w=4u l=1u
xs2 s2 s2 0 0 sg13_lv_nmos w=4u l=1u
xs3 s3 s3 0 0 sg13_lv_nmos w=4u l=1u
xs4 s4 s4 0 0 sg13_lv_nmos w=4u l=1u
xs5 s5 s5 0 0 sg13_lv_nmos w=4u l=1u
xs6 s6 s6 0 0 sg13_lv_nmos w=4u l=1u

* step into vmid with the filter switches open
istep 0 vmid pulse(0 20u 2u 1n 1n 300n 1)

.option method=gear
.control
op

* levels
echo "fig vmid $&v(vmid)"
echo "fig vlo $&v(vlo)"
echo "fig vhi $&v(vhi)"
echo "fig vbn $&v(vbn)"
let vmid_error = v(vmid) - v(xdut.vmid_tap)
echo "fig vmid_offset $&vmid_error"

* supply current, all of it and the part drawn by the level reference, ladder driver and buffer
let supply = -i(vdd_dut)
let added = @n.xdut.xmq3.nsg13_lv_pmos[ids] + @n.xdut.xmq4.nsg13_lv_pmos[ids]
let added = added + @n.xdut.xmq6.nsg13_lv_pmos[ids] + @n.xdut.xmr1.nsg13_lv_pmos[ids]
let added = added + @n.xdut.xmr3.nsg13_lv_nmos[ids]
let added = added + @n.xdut.xma1.nsg13_lv_pmos[ids] + @n.xdut.xma7.nsg13_lv_pmos[ids]
let added = added + @n.xdut.xmb4.nsg13_lv_pmos[ids] + @n.xdut.xmb5.nsg13_lv_pmos[ids]
let added = added + @n.xdut.xmb6.nsg13_lv_pmos[ids] + @n.xdut.xmb7.nsg13_lv_pmos[ids]
let added = abs(added)
echo "fig supply_a $&supply"
echo "fig added_a $&added"
let branch = abs(@n.xdut.xmo1.nsg13_lv_pmos[ids])
echo "fig ibias_sspd_a $&branch"

* start-up from en, then the buffer's step response
set vmid_final = "$&v(vmid)"
set vhi_final = "$&v(vhi)"
set vlo_final = "$&v(vlo)"
tran 0.5n 2.5u
let vmid_error = abs(v(vmid_s) - $vmid_final)
let vhi_error = abs(v(vhi_s) - $vhi_final)
let vlo_error = abs(v(vlo_s) - $vlo_final)
meas tran vmid_ready when vmid_error=0.01 cross=last from=0 to=1.99u
meas tran vhi_ready when vhi_error=0.005 cross=last from=0 to=1.99u
meas tran vlo_ready when vlo_error=0.005 cross=last from=0 to=1.99u
let startup = vmid_ready
if vhi_ready > startup
  let startup = vhi_ready
end
if vlo_ready > startup
  let startup = vlo_ready
end
let startup = startup - 20n
echo "fig startup_s $&startup"
meas tran before find v(vmid) at=1.99u
meas tran after find v(vmid) at=2.25u
meas tran peak max v(vmid) from=2u to=2.3u
let overshoot = (peak - after)/(after - before)
let rout = (after - before)/20u
echo "fig vmid_overshoot $&overshoot"
echo "fig vmid_rout $&rout"
.endc
.end
