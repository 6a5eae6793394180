* Behavioural stand-ins for bringing the loop up, same ports as the cells; development only

.subckt refbuf_ideal ref_in ref_clk clk_logic vdd vss
Aref [ref_in] [ref_d] ref_adc
Adac [ref_d] [ref_clk] ref_dac
Adiv ref_d logic_d half
Adac2 [logic_d] [clk_logic] ref_dac
.model ref_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
.model ref_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)
.ends refbuf_ideal

* sampler on tank_b, gm pump while ref_clk is high
.subckt sspd_ideal tank_b ref_clk pd_en ibias cp_out vdd vss
Rib ibias vss 10k
Rmean tank_b mean 20k
Cmean mean vss 1p
Btrack track vss V = {vdd} - V(ref_clk)
Ssample tank_b hold track vss sample_switch
Chold hold vss 50f
Bpump cp_out vss I = {gm_pd} * (V(hold) - V(mean)) * (V(ref_clk) > {vdd/2} ? 1 : 0) * (V(pd_en) > {vdd/2} ? 1 : 0)
.model sample_switch sw(vt={vdd/2} vh=0.01 ron=50 roff=1e12)
.ends sspd_ideal

* phase integrator: f = f_top - lsb*code + kvco*(vtune - 0.6)
.subckt vco_core_ideal tank_a tank_b vtune code5 code4 code3 code2 code1 code0 track3 track2 track1 track0 vbn vdd vss
Bcode code vss V = 32*(V(code5)>{vdd/2}?1:0) + 16*(V(code4)>{vdd/2}?1:0) + 8*(V(code3)>{vdd/2}?1:0)
+ + 4*(V(code2)>{vdd/2}?1:0) + 2*(V(code1)>{vdd/2}?1:0) + (V(code0)>{vdd/2}?1:0)
+ + 0.25*((V(track3)>{vdd/2}?1:0) + (V(track2)>{vdd/2}?1:0) + (V(track1)>{vdd/2}?1:0) + (V(track0)>{vdd/2}?1:0))
Bfreq phase vss I = -(time > 0 ? 2*pi : 0)*({f_top} - {f_lsb}*V(code) + {kvco}*(V(vtune) - 0.6))
Cphase phase vss 1
Rphase phase vss 1e12
Btank_a tank_a vss V = 0.6 + {vco_amp}*sin(V(phase))
Btank_b tank_b vss V = 0.6 - {vco_amp}*sin(V(phase))
.ends vco_core_ideal

.subckt coil_ideal tank_a tank_b vss
Rleak tank_a tank_b 1e9
.ends coil_ideal

.subckt vcobuf_ideal tank_a tank_b ibias cml_p cml_n vdd vss
Rib ibias vss 10k
Bp cml_p vss V = 0.9 + 0.2*tanh(20*(V(tank_a) - V(tank_b)))
Bn cml_n vss V = 0.9 - 0.2*tanh(20*(V(tank_a) - V(tank_b)))
.ends vcobuf_ideal

.subckt div2_ideal cml_p cml_n ibias clk_div2 vdd vss
Rib ibias vss 10k
Bdiff diff vss V = V(cml_p) - V(cml_n)
Aclk [diff] [clk_d] zero_adc
Adiv clk_d out_d half
Aout [out_d] [clk_div2] out_dac
.model zero_adc adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)
.model out_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.ends div2_ideal

.subckt divtspc_ideal clk_div2 div32 div128 vdd vss
Aclk [clk_div2] [clk_d] mid_adc
Adiv16 clk_d div32_d by16
Adiv4 div32_d div128_d by4
Aout [div32_d div128_d] [div32 div128] out_dac
.model mid_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
.model by16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1p fall_delay=1p)
.model by4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1p fall_delay=1p)
.model out_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends divtspc_ideal

* helper held off: inside its dead zone it does nothing
.subckt fll_ideal ref_clk div32 fll_en ibias cp_out fll_active vdd vss
Rib ibias vss 10k
Ractive fll_active vss 1k
.ends fll_ideal

.subckt bias_ideal en ibias_sspd ibias_vcobuf ibias_div2 ibias_fll ibias_outbuf ibias_wincmp vbn vmid vlo vhi vdd vss
I1 vdd ibias_sspd 50u
I2 vdd ibias_vcobuf 50u
I3 vdd ibias_div2 50u
I4 vdd ibias_fll 50u
I5 vdd ibias_outbuf 50u
I6 vdd ibias_wincmp 50u
Vbn vbn vss 0.86
Bmid vmid vss V = V(vdd)*0.5
Blo vlo vss V = V(vdd)*0.292
Bhi vhi vss V = V(vdd)*0.708
.ends bias_ideal

.subckt outbuf_ideal cml_p cml_n ibias clk_out_p clk_out_n vdd vss
Rib ibias vss 10k
Bp clk_out_p vss V = {vdd}*(0.5 + 0.5*tanh(40*(V(cml_p) - V(cml_n))))
Bn clk_out_n vss V = {vdd}*(0.5 - 0.5*tanh(40*(V(cml_p) - V(cml_n))))
.ends outbuf_ideal

.subckt wincmp_ideal vtune vlo vhi ibias win_lo win_hi vdd vss
Rib ibias vss 10k
Blo win_lo vss V = V(vtune) < V(vlo) ? {vdd} : 0
Bhi win_hi vss V = V(vtune) > V(vhi) ? {vdd} : 0
.ends wincmp_ideal

.subckt lpf_ideal cp_out vtune vmid loop_en vdd vss
Rsw cp_out vtune 10
Rleak vtune vss 1e12
Rz vtune zero 2.6k
C1 zero vss 62p
C2 vtune vss 1.2p
.ends lpf_ideal
