* refbuf_dev: reference buffer edges, duty, delay and current
.include corner.spice
.include cells.spice
* square by default, set square=0 and asine (peak) for the sine case
.param fref=200e6 tper={1/fref} square=1 asine=0

vdd vdd 0 {vdd}
vref square 0 pulse(0 {square*vdd} 0 100p 100p {tper/2-100p} {tper})
vsine src square sin({(1-square)*vdd/2} {asine} {fref})
rsrc src ref_in 50
xbuf ref_in ref_clk clk_logic vdd 0 refbuf
cload ref_clk 0 40f
clogic clk_logic 0 20f

* 1 Gohm shunts hold the TSPC stage's floating nodes, without which the ss_m40C_1v14 operating point fails
.option method=trap rshunt=1e9
.tran 2p 120n

.meas tran isup avg i(vdd) from=80n to=120n
.meas tran pwr_mw param='-1e3*isup*vdd'
.meas tran trise trig v(ref_clk) val='0.1*vdd' rise=1 td=100n targ v(ref_clk) val='0.9*vdd' rise=1 td=100n
.meas tran tfall trig v(ref_clk) val='0.9*vdd' fall=1 td=100n targ v(ref_clk) val='0.1*vdd' fall=1 td=100n
.meas tran thigh trig v(ref_clk) val='0.5*vdd' rise=1 td=100n targ v(ref_clk) val='0.5*vdd' fall=1 td=100n
.meas tran tperiod trig v(ref_clk) val='0.5*vdd' rise=1 td=100n targ v(ref_clk) val='0.5*vdd' rise=2 td=100n
.meas tran duty_pct param='thigh > 0 ? 100*thigh/tperiod : 100+100*thigh/tperiod'
.meas tran tdelay trig v(ref_in) val='0.5*vdd' rise=1 td=100n targ v(ref_clk) val='0.5*vdd' rise=1 td=100n
.meas tran tlogic trig v(clk_logic) val='0.5*vdd' rise=1 td=90n targ v(clk_logic) val='0.5*vdd' rise=2 td=90n
.meas tran flogic_mhz param='1e-6/tlogic'

.end
