* Behavioural oscillator and dividers for the settling run of the loop bench
* Every osc_ parameter is written by bench/loop.py from the corner's fitted parameter file.

* The oscillator follows the fitted 1/f^2 against vtune, bank code and tracking units, and the
* dividers follow its phase, so div32 and div128 keep their fitted delay from tank_b at any code.
* div_rst holds the dividers and releases them as the synchroniser and reset state of divtspc do.
.subckt osc_behavioural tank_a tank_b vtune code5 code4 code3 code2 code1 code0 track3 track2 track1 track0
+ ref_clk div_rst div32 div128 vdd vss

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

* divider hold
* A release is taken by the first rising edge of the model's clk_div2 that comes osc_release_time or more
* after the reference edge that took div_rst low, as the fitted release time says of the retiming
* flip-flop and the synchroniser together. The model's clk_div2 rises osc_clk2 cycles after tank_b rises,
* modulo 2. refmark follows time while ref_clk is low, so that while it is high it holds the last rising
* edge, and relmark keeps that edge from the fall of div_rst, which comes while ref_clk is high.
Brefmark vss refmark I = v(ref_clk) < {vdd/2} ? (time + 1 - v(refmark))/3 : 0
Crefmark refmark vss 1e-12
Rrefmark refmark vss 1e15
Brelmark vss relmark I = v(div_rst) > {vdd/2} ? (v(refmark) - v(relmark))/3 : 0
Crelmark relmark vss 1e-12
Rrelmark relmark vss 1e15
Brequest request vss V = v(div_rst) > {vdd/2} || time + 1 - v(relmark) < {osc_release_time} ? {vdd} : 0
Bclock clock vss V = {vdd}*osc_square((v(cycles) - {osc_clk2})/2, {osc_edge}/2)
Abridge [clock request] [clock_d request_d] osc_bridge_in
Async request_d clock_d NULL NULL held_d NULL osc_sync
Aheld [held_d] [held] osc_held_out
.model osc_bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model osc_sync d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model osc_held_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1e-12 t_fall=1e-12)

* divider phase
* While held, mark follows the VCO phase modulo 128 and stamp follows time, both through a 3 ps pole that
* the maximum step of 6 ps damps in one step. The release freezes both. The wrap of the phase falls on a
* falling edge of the model's clk_div2, one VCO cycle away from any release. With 6 ps steps the first
* div32 edge comes about 15 ps after its fitted latency, from the pole and from the bridge taking the
* clock's crossing at the next time point.
Bwrap wrap vss V = 128*osc_fraction((v(cycles) - {osc_clk2} - 1)/128)
Bmark vss mark I = v(held) > 0.5 ? (v(wrap) - {osc_phase0} - v(mark))/3 : 0
Cmark mark vss 1e-12
Rmark mark vss 1e15
Bstamp vss stamp I = v(held) > 0.5 ? (time + 1 - v(stamp))/3 : 0
Cstamp stamp vss 1e-12
Rstamp stamp vss 1e15

* dividers
* After a release, div32 first rises osc_release_cycles and div128 osc_release_cycles128 after the releasing
* edge. Both stay high while held, as the reset state holds them, and div32 is kept high for the first
* (osc_release_cycles - 24) cycles, where its square would rise once too early when that latency is
* more than a div32 period. Before the first hold the dividers run from osc_phase0.
Bcount count vss V = v(cycles) - {osc_clk2} - 1 - v(mark) - {osc_phase0}
Bgate gate vss V = v(held) > 0.5 || time + 1 - v(stamp) < {osc_release_gate} ? 1 : 0
Bdiv32 drive32 vss V = v(gate) > 0.5 ? {vdd} : {vdd}*osc_square((v(count) - {osc_release_cycles})/32, {osc_edge}/32)
Bdiv128 drive128 vss V = v(held) > 0.5 ? {vdd} : {vdd}*osc_square((v(count) - {osc_release_cycles128})/128,
+ {osc_edge}/128)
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
