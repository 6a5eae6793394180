* raw reader case, run by make_raw.sh into sine_binary.raw and sine_ascii.raw
vtank tank_b 0 sin(0.6 0.35 6.4e9)
rtank tank_b 0 1k
vdd vdd 0 dc 1.2
rload vdd 0 600

.control
tran 5p 1n 0 5p
set filetype=ascii
write sine_ascii.raw v(tank_b) i(vdd)
set filetype=binary
write sine_binary.raw v(tank_b) v(vdd) i(vdd)

* second plot in the binary file, to cover a file holding several plots
dc vdd 0 1.2 0.4
set appendwrite
write sine_binary.raw v(vdd) i(vdd)
.endc
.end
