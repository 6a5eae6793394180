* divtspc: TSPC divider chain to div32 and div128
.subckt divtspc clk_div2 div_rst div32 div128 vdd vss

* reset synchroniser, two static master-slave flip-flops on clk_div2
* TSPC flip-flops glitch low at every clock edge while they hold a high output, which at ss
* reached under vdd/2 on hold, so these are transmission-gate flip-flops with static feedback.
* hold follows div_rst two clk_div2 edges later and holds the stages in the count state 5 (div4 and div16
* high, div8, div32_int, div64 and div128_int low). The stages count down on each clk_div2 edge from
* the one after hold falls, so div32_int falls, and div32 rises, on the fourteenth, about one
* reference period after the edge that took div_rst low. div2 keeps running.
Xr0_n clk_div2_n clk_div2 vss vss sg13_lv_nmos w=0.6u l=0.13u
Xr0_p clk_div2_n clk_div2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
Xr1_tn r1_m clk_div2_n div_rst vss sg13_lv_nmos w=0.4u l=0.13u
Xr1_tp r1_m clk_div2 div_rst vdd sg13_lv_pmos w=0.6u l=0.13u
Xr1_in r1_mb r1_m vss vss sg13_lv_nmos w=0.4u l=0.13u
Xr1_ip r1_mb r1_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
Xr1_fn r1_mf r1_mb vss vss sg13_lv_nmos w=0.3u l=0.13u
Xr1_fp r1_mf r1_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xr1_gn r1_m clk_div2 r1_mf vss sg13_lv_nmos w=0.3u l=0.13u
Xr1_gp r1_m clk_div2_n r1_mf vdd sg13_lv_pmos w=0.3u l=0.13u
Xr1_sn r1_s clk_div2 r1_mb vss sg13_lv_nmos w=0.4u l=0.13u
Xr1_sp r1_s clk_div2_n r1_mb vdd sg13_lv_pmos w=0.6u l=0.13u
Xr1_qn sync1 r1_s vss vss sg13_lv_nmos w=0.4u l=0.13u
Xr1_qp sync1 r1_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
Xr1_kn r1_sf sync1 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xr1_kp r1_sf sync1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xr1_hn r1_s clk_div2_n r1_sf vss sg13_lv_nmos w=0.3u l=0.13u
Xr1_hp r1_s clk_div2 r1_sf vdd sg13_lv_pmos w=0.3u l=0.13u
Xr2_tn r2_m clk_div2_n sync1 vss sg13_lv_nmos w=0.4u l=0.13u
Xr2_tp r2_m clk_div2 sync1 vdd sg13_lv_pmos w=0.6u l=0.13u
Xr2_in r2_mb r2_m vss vss sg13_lv_nmos w=0.4u l=0.13u
Xr2_ip r2_mb r2_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
Xr2_fn r2_mf r2_mb vss vss sg13_lv_nmos w=0.3u l=0.13u
Xr2_fp r2_mf r2_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xr2_gn r2_m clk_div2 r2_mf vss sg13_lv_nmos w=0.3u l=0.13u
Xr2_gp r2_m clk_div2_n r2_mf vdd sg13_lv_pmos w=0.3u l=0.13u
Xr2_sn r2_s clk_div2 r2_mb vss sg13_lv_nmos w=0.4u l=0.13u
Xr2_sp r2_s clk_div2_n r2_mb vdd sg13_lv_pmos w=0.6u l=0.13u
Xr2_qn hold r2_s vss vss sg13_lv_nmos w=0.8u l=0.13u ; drives the reset gates
Xr2_qp hold r2_s vdd vdd sg13_lv_pmos w=1.6u l=0.13u
Xr2_kn r2_sf hold vss vss sg13_lv_nmos w=0.3u l=0.13u
Xr2_kp r2_sf hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xr2_hn r2_s clk_div2_n r2_sf vss sg13_lv_nmos w=0.3u l=0.13u
Xr2_hp r2_s clk_div2 r2_sf vdd sg13_lv_pmos w=0.3u l=0.13u
Xr3_n hold_n hold vss vss sg13_lv_nmos w=0.6u l=0.13u
Xr3_p hold_n hold vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* divide-by-2 stages, each clocked by the one before
* No reset device fights a stage device, and no stage moves at the release. Stage 1, whose clock keeps
* running, has x held high and its pull-down opened, so y falls and div4 is driven high at every clock
* edge (it dips to about 0.75 V at ss_125C_1v14 while y falls). A stage whose clock is held low has its
* output set directly, and stages 2 and 4, whose clocks are held high, have x held low and y high.
* stage 1, div4
Xs1_p1 s1_n1 div4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; clocked at 3.2 GHz
Xs1_p2 s1_x clk_div2 s1_n1 vdd sg13_lv_pmos w=1.5u l=0.13u
Xs1_n1 s1_x div4 s1_n4 vss sg13_lv_nmos w=1.0u l=0.13u
Xs1_h s1_n4 hold_n vss vss sg13_lv_nmos w=2u l=0.13u ; twice the width in the stack
Xs1_r s1_x hold_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xs1_p3 s1_y clk_div2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
Xs1_n2 s1_y s1_x s1_n2 vss sg13_lv_nmos w=1.0u l=0.13u
Xs1_n3 s1_n2 clk_div2 vss vss sg13_lv_nmos w=1.0u l=0.13u
Xs1_p4 div4 s1_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u
Xs1_n4 div4 clk_div2 s1_n3 vss sg13_lv_nmos w=1.0u l=0.13u
Xs1_n5 s1_n3 s1_y vss vss sg13_lv_nmos w=1.0u l=0.13u

* stage 2, div8
Xs2_p1 s2_n1 div8 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; clocked at 1.6 GHz
Xs2_p2 s2_x div4 s2_n1 vdd sg13_lv_pmos w=0.9u l=0.13u
Xs2_n1 s2_x div8 vss vss sg13_lv_nmos w=0.6u l=0.13u
Xs2_p3 s2_y div4 vdd vdd sg13_lv_pmos w=0.9u l=0.13u
Xs2_n2 s2_y s2_x s2_n2 vss sg13_lv_nmos w=0.6u l=0.13u
Xs2_n3 s2_n2 div4 vss vss sg13_lv_nmos w=0.6u l=0.13u
Xs2_p4 div8 s2_y vdd vdd sg13_lv_pmos w=0.9u l=0.13u
Xs2_n4 div8 div4 s2_n3 vss sg13_lv_nmos w=0.6u l=0.13u
Xs2_n5 s2_n3 s2_y vss vss sg13_lv_nmos w=0.6u l=0.13u
Xs2_rx s2_x hold vss vss sg13_lv_nmos w=0.3u l=0.13u
Xs2_ry s2_y hold_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* stage 3, div16
Xs3_p1 s3_n1 div16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; near minimum from here on
Xs3_p2 s3_x div8 s3_n1 vdd sg13_lv_pmos w=0.6u l=0.13u
Xs3_n1 s3_x div16 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xs3_p3 s3_y div8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xs3_n2 s3_y s3_x s3_n2 vss sg13_lv_nmos w=0.4u l=0.13u
Xs3_n3 s3_n2 div8 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xs3_p4 div16 s3_y vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xs3_n4 div16 div8 s3_n3 vss sg13_lv_nmos w=0.4u l=0.13u
Xs3_n5 s3_n3 s3_y vss vss sg13_lv_nmos w=0.4u l=0.13u
Xs3_r div16 hold_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* stage 4, div32
Xs4_p1 s4_n1 div32_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xs4_p2 s4_x div16 s4_n1 vdd sg13_lv_pmos w=0.6u l=0.13u
Xs4_n1 s4_x div32_int vss vss sg13_lv_nmos w=0.4u l=0.13u
Xs4_p3 s4_y div16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xs4_n2 s4_y s4_x s4_n2 vss sg13_lv_nmos w=0.4u l=0.13u
Xs4_n3 s4_n2 div16 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xs4_p4 div32_int s4_y vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xs4_n4 div32_int div16 s4_n3 vss sg13_lv_nmos w=0.4u l=0.13u
Xs4_n5 s4_n3 s4_y vss vss sg13_lv_nmos w=0.4u l=0.13u
Xs4_rx s4_x hold vss vss sg13_lv_nmos w=0.3u l=0.13u
Xs4_ry s4_y hold_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* stage 5, div64
Xs5_p1 s5_n1 div64 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xs5_p2 s5_x div32_int s5_n1 vdd sg13_lv_pmos w=0.6u l=0.13u
Xs5_n1 s5_x div64 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xs5_p3 s5_y div32_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xs5_n2 s5_y s5_x s5_n2 vss sg13_lv_nmos w=0.4u l=0.13u
Xs5_n3 s5_n2 div32_int vss vss sg13_lv_nmos w=0.4u l=0.13u
Xs5_p4 div64 s5_y vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xs5_n4 div64 div32_int s5_n3 vss sg13_lv_nmos w=0.4u l=0.13u
Xs5_n5 s5_n3 s5_y vss vss sg13_lv_nmos w=0.4u l=0.13u
Xs5_r div64 hold vss vss sg13_lv_nmos w=0.3u l=0.13u

* stage 6, div128
Xs6_p1 s6_n1 div128_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xs6_p2 s6_x div64 s6_n1 vdd sg13_lv_pmos w=0.6u l=0.13u
Xs6_n1 s6_x div128_int vss vss sg13_lv_nmos w=0.4u l=0.13u
Xs6_p3 s6_y div64 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xs6_n2 s6_y s6_x s6_n2 vss sg13_lv_nmos w=0.4u l=0.13u
Xs6_n3 s6_n2 div64 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xs6_p4 div128_int s6_y vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xs6_n4 div128_int div64 s6_n3 vss sg13_lv_nmos w=0.4u l=0.13u
Xs6_n5 s6_n3 s6_y vss vss sg13_lv_nmos w=0.4u l=0.13u
Xs6_r div128_int hold vss vss sg13_lv_nmos w=0.3u l=0.13u

* output buffers
Xout32_n div32 div32_int vss vss sg13_lv_nmos w=1u l=0.13u ; flip-flop clock pin and wire, 10 fF
Xout32_p div32 div32_int vdd vdd sg13_lv_pmos w=2u l=0.13u
Xout128_n div128 div128_int vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic input and wire, 10 fF
Xout128_p div128 div128_int vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends divtspc
