* coil Q at 6.4 GHz, differential drive
.include corner.spice
.include cells.spice
Xcoil a b 0 coil
Va a 0 dc 0 ac 0.5
Vb b 0 dc 0 ac -0.5
.control
ac lin 11 5.4e9 7.4e9
let z = 1/(i(va)*-1)
let q = imag(z)/real(z)
let lz = imag(z)/(2*pi*frequency)
print frequency q lz
.endc
.end
