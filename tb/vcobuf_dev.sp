* vcobuf development bench: tank loading, bias and output swing
.include corner.spice
.include cells.spice
.option method=trap

vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Va source_a 0 dc 0.6 ac 0.5 sin(0.6 0.3 6.4e9 0 0 0)
Vb source_b 0 dc 0.6 ac 0.5 180 sin(0.6 0.3 6.4e9 0 0 180)
Rsource_a source_a tank_a 100
Rsource_b source_b tank_b 100
Xbuffer tank_a tank_b ibias cml_p cml_n vdd 0 vcobuf

* div2 and outbuf inputs, as seen from cml_p and cml_n
Cload_p cml_p 0 45f
Cload_n cml_n 0 45f

.control
op
print v(ibias) v(xbuffer.gate_a) v(cml_p) -i(vdd)

* tank load, both nodes
ac lin 3 5.8e9 7.0e9
let load_a = imag((v(source_a) - v(tank_a)) / 100 / v(tank_a)) / (2 * pi * frequency)
let load_b = imag((v(source_b) - v(tank_b)) / 100 / v(tank_b)) / (2 * pi * frequency)
let loss_a = real((v(source_a) - v(tank_a)) / 100 / v(tank_a))
print frequency load_a load_b loss_a

* swing at 6.4 GHz
tran 2p 4n 0 2p
meas tran cml_high max v(cml_p) from=2n to=4n
meas tran cml_low min v(cml_p) from=2n to=4n
meas tran supply avg i(vdd) from=2n to=4n
.endc
.end
