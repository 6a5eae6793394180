* outbuf: CML to CMOS clock driver
.subckt outbuf cml_p cml_n ibias clk_out_p clk_out_n vdd vss

* bias termination
Xdiode ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u

* input coupling
Xcin_p cml_p in_p cap_cmim w=4.5u l=4.5u ; 30 fF
Xcin_n cml_n in_n cap_cmim w=4.5u l=4.5u
Xrfb_p stage1_p in_p vss rppd w=0.5u l=40u ; 20 kohm self-bias
Xrfb_n stage1_n in_n vss rppd w=0.5u l=40u

* first stage, self-biased
Xstage1_pn stage1_p in_p vss vss sg13_lv_nmos w=2u l=0.13u
Xstage1_pp stage1_p in_p vdd vdd sg13_lv_pmos w=5u l=0.13u
Xstage1_nn stage1_n in_n vss vss sg13_lv_nmos w=2u l=0.13u
Xstage1_np stage1_n in_n vdd vdd sg13_lv_pmos w=5u l=0.13u

* second stage
Xstage2_pn stage2_p stage1_p vss vss sg13_lv_nmos w=4u l=0.13u
Xstage2_pp stage2_p stage1_p vdd vdd sg13_lv_pmos w=10u l=0.13u
Xstage2_nn stage2_n stage1_n vss vss sg13_lv_nmos w=4u l=0.13u
Xstage2_np stage2_n stage1_n vdd vdd sg13_lv_pmos w=10u l=0.13u

* output stage
Xout_pn clk_out_n stage2_p vss vss sg13_lv_nmos w=10u l=0.13u ng=4
Xout_pp clk_out_n stage2_p vdd vdd sg13_lv_pmos w=25u l=0.13u ng=8
Xout_nn clk_out_p stage2_n vss vss sg13_lv_nmos w=10u l=0.13u ng=4
Xout_np clk_out_p stage2_n vdd vdd sg13_lv_pmos w=25u l=0.13u ng=8

.ends outbuf
