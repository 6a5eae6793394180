* outbuf: CML to CMOS clock driver
.subckt outbuf cml_p cml_n ibias clk_out_p clk_out_n vdd vss

* preamplifier bias
Xdiode ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ; 50 uA, same length as the pair
Xrgate_p ibias gate_p vss rppd w=0.5u l=20u ; 10 kohm
Xrgate_n ibias gate_n vss rppd w=0.5u l=20u
Xcgate_p cml_p gate_p cap_cmim w=4.5u l=4.5u ; 30 fF
Xcgate_n cml_n gate_n cap_cmim w=4.5u l=4.5u

* preamplifier, no tail
Xpre_p pre_n gate_p vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 0.8 mA at rest
Xpre_n pre_p gate_n vss vss sg13_lv_nmos w=16u l=0.13u ng=8
Xrpre_p vdd pre_p vss rppd w=2u l=3u ; 480 ohm
Xrpre_n vdd pre_n vss rppd w=2u l=3u

* second preamplifier
Xrgate2_p ibias gate2_p vss rppd w=0.5u l=20u
Xrgate2_n ibias gate2_n vss rppd w=0.5u l=20u
Xcgate2_p pre_p gate2_p cap_cmim w=6.3u l=6.3u ; 60 fF
Xcgate2_n pre_n gate2_n cap_cmim w=6.3u l=6.3u
Xpre2_p pre2_n gate2_p vss vss sg13_lv_nmos w=16u l=0.13u ng=8
Xpre2_n pre2_p gate2_n vss vss sg13_lv_nmos w=16u l=0.13u ng=8
Xrpre2_p vdd pre2_p vss rppd w=2u l=3.5u ; 500 ohm
Xrpre2_n vdd pre2_n vss rppd w=2u l=3.5u

* self-biased first inverters
Xcin_p pre2_p in_p cap_cmim w=6.3u l=6.3u ; 60 fF
Xcin_n pre2_n in_n cap_cmim w=6.3u l=6.3u
Xrfb_p stage1_p in_p vss rppd w=0.5u l=40u ; 20 kohm
Xrfb_n stage1_n in_n vss rppd w=0.5u l=40u
Xstage1_pn stage1_p in_p vss vss sg13_lv_nmos w=3u l=0.13u
Xstage1_pp stage1_p in_p vdd vdd sg13_lv_pmos w=7.5u l=0.13u ; 2.5x for a mid-rail trip point
Xstage1_nn stage1_n in_n vss vss sg13_lv_nmos w=3u l=0.13u
Xstage1_np stage1_n in_n vdd vdd sg13_lv_pmos w=7.5u l=0.13u

* predriver
Xstage2_pn stage2_p stage1_p vss vss sg13_lv_nmos w=5u l=0.13u
Xstage2_pp stage2_p stage1_p vdd vdd sg13_lv_pmos w=12.5u l=0.13u
Xstage2_nn stage2_n stage1_n vss vss sg13_lv_nmos w=5u l=0.13u
Xstage2_np stage2_n stage1_n vdd vdd sg13_lv_pmos w=12.5u l=0.13u

* cross-coupled keepers
Xkeep1_pn stage1_p stage1_n vss vss sg13_lv_nmos w=1.5u l=0.13u
Xkeep1_pp stage1_p stage1_n vdd vdd sg13_lv_pmos w=3.75u l=0.13u
Xkeep1_nn stage1_n stage1_p vss vss sg13_lv_nmos w=1.5u l=0.13u
Xkeep1_np stage1_n stage1_p vdd vdd sg13_lv_pmos w=3.75u l=0.13u
Xkeep2_pn stage2_p stage2_n vss vss sg13_lv_nmos w=2.5u l=0.13u
Xkeep2_pp stage2_p stage2_n vdd vdd sg13_lv_pmos w=6.25u l=0.13u
Xkeep2_nn stage2_n stage2_p vss vss sg13_lv_nmos w=2.5u l=0.13u
Xkeep2_np stage2_n stage2_p vdd vdd sg13_lv_pmos w=6.25u l=0.13u

* output stage
Xout_pn clk_out_n stage2_p vss vss sg13_lv_nmos w=12u l=0.13u ng=4
Xout_pp clk_out_n stage2_p vdd vdd sg13_lv_pmos w=30u l=0.13u ng=8
Xout_nn clk_out_p stage2_n vss vss sg13_lv_nmos w=12u l=0.13u ng=4
Xout_np clk_out_p stage2_n vdd vdd sg13_lv_pmos w=30u l=0.13u ng=8

.ends outbuf
