* divtspc: TSPC divider chain to div32 and div128
.subckt divtspc clk_div2 div_rst div32 div128 vdd vss

* reset synchroniser, two inverting TSPC flip-flops on clk_div2
Xr1_p1 r1_n1 div_rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xr1_p2 r1_x clk_div2 r1_n1 vdd sg13_lv_pmos w=0.6u l=0.13u
Xr1_n1 r1_x div_rst vss vss sg13_lv_nmos w=0.4u l=0.13u
Xr1_p3 r1_y clk_div2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xr1_n2 r1_y r1_x r1_n2 vss sg13_lv_nmos w=0.4u l=0.13u
Xr1_n3 r1_n2 clk_div2 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xr1_p4 sync1 r1_y vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xr1_n4 sync1 clk_div2 r1_n3 vss sg13_lv_nmos w=0.4u l=0.13u
Xr1_n5 r1_n3 r1_y vss vss sg13_lv_nmos w=0.4u l=0.13u
Xr2_p1 r2_n1 sync1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xr2_p2 r2_x clk_div2 r2_n1 vdd sg13_lv_pmos w=0.6u l=0.13u
Xr2_n1 r2_x sync1 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xr2_p3 r2_y clk_div2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xr2_n2 r2_y r2_x r2_n2 vss sg13_lv_nmos w=0.4u l=0.13u
Xr2_n3 r2_n2 clk_div2 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xr2_p4 hold r2_y vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives the reset gates
Xr2_n4 hold clk_div2 r2_n3 vss sg13_lv_nmos w=0.8u l=0.13u
Xr2_n5 r2_n3 r2_y vss vss sg13_lv_nmos w=0.8u l=0.13u

* divide-by-2 stages, each clocked by the one before
* stage 1, div4
Xs1_p0 s1_n0 hold vdd vdd sg13_lv_pmos w=3u l=0.13u ; twice the width in the stack
Xs1_p1 s1_n1 div4 s1_n0 vdd sg13_lv_pmos w=1.5u l=0.13u ; clocked at 3.2 GHz
Xs1_r s1_x hold vss vss sg13_lv_nmos w=0.3u l=0.13u ; held low, div4 then falls on the next clock
Xs1_p2 s1_x clk_div2 s1_n1 vdd sg13_lv_pmos w=1.5u l=0.13u
Xs1_n1 s1_x div4 vss vss sg13_lv_nmos w=1.0u l=0.13u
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
Xs2_r div8 hold vss vss sg13_lv_nmos w=0.3u l=0.13u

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
Xs3_r div16 hold vss vss sg13_lv_nmos w=0.3u l=0.13u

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
Xs4_r div32_int hold vss vss sg13_lv_nmos w=0.3u l=0.13u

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
