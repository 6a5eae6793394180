* behavioural stand-ins for the oscillator and the detector, with noise only where the tests know its answer

* ideal LC tank with a noiseless limiter; the coil's series resistor is the only noise on the tank
.subckt vco_core tank_a tank_b vtune code5 code4 code3 code2 code1 code0 track3 track2 track1 track0 vbn vdd vss
Xtank tank_a tank_b vbn vdd gate_p gate_n vss tank_core
.ends vco_core

* 600 fF, plus 50 fF a volt of vbn and 20 fF a volt of vdd around 0.6 and 1.2 V
.subckt tank_core tank_a tank_b vbn vdd gate_p gate_n vss
Ctank tank_a tank_b 600f
Bvary tank_a tank_b I = (50f * (v(vbn) - 0.6) + 20f * (v(vdd) - 1.2)) * ddt(v(tank_a, tank_b))
Blimit tank_a tank_b I = -2m * tanh(v(tank_a, tank_b) / 0.2)
Gcm_a tank_a vss tank_a vss 10u
Gcm_b tank_b vss tank_b vss 10u
Ggate_p gate_p vss gate_p vss 1m
Ggate_n gate_n vss gate_n vss 1m
.ends tank_core

.subckt coil tank_a tank_b vss
Ls tank_a mid 1.0n
Rs mid tank_b 3.8
.ends coil

* vbn is 0.3 V plus a quarter of vdd through 10 kohm, whose noise is vbn's only noise
.subckt bias en ibias_sspd ibias_vcobuf ibias_div2 ibias_fll ibias_outbuf ibias_wincmp vbn vmid vlo vhi vdd vss
Vbase base vss 0.3
Efollow quiet base vdd vss 0.25
Rvbn quiet vbn 10k
Gsspd ibias_sspd vss ibias_sspd vss 1m
Gvcobuf ibias_vcobuf vss ibias_vcobuf vss 1m
Gdiv2 ibias_div2 vss ibias_div2 vss 1m
Gfll ibias_fll vss ibias_fll vss 1m
Goutbuf ibias_outbuf vss ibias_outbuf vss 1m
Gwincmp ibias_wincmp vss ibias_wincmp vss 1m
Evmid vmid vss vdd vss 0.5
Evlo vlo vss vdd vss 0.3
Evhi vhi vss vdd vss 0.7
.ends bias

.subckt vcobuf tank_a tank_b ibias out_p out_n vdd vss
Gout_p out_p vss out_p vss 1m
Gout_n out_n vss out_n vss 1m
.ends vcobuf

* Detector: tank_b through a noiseless follower, both held nodes on 20 fF behind 10 kohm switches, a
* clock inverter with its own 5 kohm of noise on 10 fF, and a pump of 500 uS while ref_clk is high whose
* only noise is 100 kohm on its output.
.subckt sspd tank_b ref_clk pd_en ibias cp_out vdd vss
Efollow fo vss tank_b vss 1
Emean fm vss vdd vss 0.4
Xsample fo hold switch
Xreplica fm hold_ref switch
Chold hold vss 20f
Chold_ref hold_ref vss 20f
Bclock clk_drive vss V = v(vdd) / (1 + exp((v(ref_clk) - 0.6) / 0.03))
XMi1 clk_drive clk_b stage
XMi2 clk_b vss stage_load
Bpump vss cp_out I = 500u * (v(hold_ref) - v(hold)) * (v(ref_clk) > 0.6) * (v(pd_en) > 0.6)
Xleak cp_out vss leak
.ends sspd

.subckt switch a b
R1 a b 10k
.ends switch

.subckt stage a b
R1 a b 5k
.ends stage

.subckt stage_load a vss
C1 a vss 10f
.ends stage_load

.subckt leak a vss
R1 a vss 100k
.ends leak
