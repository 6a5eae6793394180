* Behavioural oscillator and dividers for the settling run of the loop bench
* Every osc_ parameter is written by bench/loop.py from the corner's fitted parameter file.

* The oscillator follows the fitted 1/f^2 against vtune, bank code and tracking units, and the
* dividers follow its phase, so div32 and div128 keep their fitted delay from tank_b at any code.
.subckt osc_behavioural tank_a tank_b vtune code5 code4 code3 code2 code1 code0 track3 track2 track1 track0
+ div_rst div32 div128 vdd vss

.func osc_bit(v) = v > vdd/2 ? 1 : 0
.func osc_fraction(u) = u - floor(u)
.func osc_square(u, e) = max(0, min(1, min(osc_fraction(u + e/2)/e, (0.5 + e/2 - osc_fraction(u + e/2))/e)))

* 1/f^2 offset of bank and tracking bank from the fitted state, in units of 1/osc_f0^2
Bbank bank vss V = {osc_bit0}*osc_bit(v(code0)) + {osc_bit1}*osc_bit(v(code1)) + {osc_bit2}*osc_bit(v(code2))
+ + {osc_bit3}*osc_bit(v(code3)) + {osc_bit4}*osc_bit(v(code4)) + {osc_bit5}*osc_bit(v(code5))
+ + {osc_track}*(osc_bit(v(track0)) + osc_bit(v(track1)) + osc_bit(v(track2)) + osc_bit(v(track3)))
+ - {osc_bank_ref}

* phase beyond osc_f0 times time, in radians
Bexcess vss excess I = time > 0 ? 2*pi*{osc_f0}*(1/sqrt(osc_tune(v(vtune)) + v(bank)) - 1) : 0
Cexcess excess vss 1
Rexcess excess vss 1e15

* VCO cycles since t = 0, tank_b rises through its mean at every whole number
Bcycles cycles vss V = {osc_f0}*time + (v(excess) + {osc_theta})/(2*pi)

* tank nodes
* 20 ohm is the reactance of the tank's 1.24 pF a side at 6.4 GHz, which is what the
* follower and buffer inputs see while they switch.
Btank_a source_a vss V = {osc_vcm} - {osc_amp}*sin(2*pi*v(cycles))
Btank_b source_b vss V = {osc_vcm} + {osc_amp}*sin(2*pi*v(cycles))
Rtank_a source_a tank_a 20
Rtank_b source_b tank_b 20

* dividers, whose drive nodes rise through 50 % osc_div32 and osc_div128 cycles after tank_b rises
Bdiv32 drive32 vss V = {vdd}*osc_square((v(cycles) - {osc_div32})/32, {osc_edge}/32)
Bdiv128 drive128 vss V = {vdd}*osc_square((v(cycles) - {osc_div128})/128, {osc_edge}/128)
Rdiv32 drive32 div32 1k
Rdiv128 drive128 div128 1k

* loads of the core it replaces
Cvaractor vtune vss 80f ; two varactor channels and their junctions, est.
Ccode5 code5 vss 36f ; switch driver inputs, in step with the bit weight
Ccode4 code4 vss 18f
Ccode3 code3 vss 9f
Ccode2 code2 vss 5f
Ccode1 code1 vss 2f
Ccode0 code0 vss 2f
Ctrack3 track3 vss 2f
Ctrack2 track2 vss 2f
Ctrack1 track1 vss 2f
Ctrack0 track0 vss 2f
Crst div_rst vss 2f ; synchroniser input
.ends osc_behavioural

* What div2 presents to the buffer and the bias block: its clock coupling into the switch gates,
* and its reference diode.
.subckt divider_load cml_p cml_n ibias vss
Cclock_p cml_p vss 32f ; 150 fF in series with about 40 fF of switch gate
Cclock_n cml_n vss 32f
XMdiode ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u
.ends divider_load
