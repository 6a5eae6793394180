* vcobuf development bench: bias, tank load and swing
.include corner.spice
.include cells.spice
.option method=trap
.param famp=0.30 ffreq=6.4e9

vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Va source_a 0 dc 0.6 ac 0.5 sin(0.6 {famp} {ffreq} 0 0 0)
Vb source_b 0 dc 0.6 ac -0.5 sin(0.6 {famp} {ffreq} 0 0 180)
Rsource_a source_a tank_a 100
Rsource_b source_b tank_b 100
Xbuffer tank_a tank_b ibias cml_p cml_n vdd 0 vcobuf

* stand-in for div2 and outbuf inputs
Cload_p cml_p 0 40f
Cload_n cml_n 0 40f

.control
op
print v(gate_bias) v(xbuffer.tail) v(cml_p) v(cml_n) -i(vdd)
ac lin 3 5.8e9 7.0e9
let ya = i(va) / (v(source_a) - v(tank_a)) * 0 + (v(source_a) - v(tank_a)) / 100 / v(tank_a)
let ca = imag(ya) / (2 * pi * frequency)
print frequency ca
tran 1p 3n 1n
meas tran cml_max max v(cml_p) from=2n to=3n
meas tran cml_min min v(cml_p) from=2n to=3n
meas tran supply avg i(vdd) from=2n to=3n
.endc
.end
