* outbuf: CML to CMOS clock driver
.subckt outbuf cml_p cml_n ibias clk_out_p clk_out_n vdd vss

* bias
Xdiode ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ; reference, same length as the amplifiers
Xrgate1_p ibias gate1_p vss rppd w=0.5u l=20u ; 10 kohm
Xrgate1_n ibias gate1_n vss rppd w=0.5u l=20u
Xrgate2_p ibias gate2_p vss rppd w=0.5u l=20u
Xrgate2_n ibias gate2_n vss rppd w=0.5u l=20u

* first amplifier
Xcgate1_p cml_p gate1_p cap_cmim w=6.3u l=6.3u ; 60 fF
Xcgate1_n cml_n gate1_n cap_cmim w=6.3u l=6.3u
Xamp1_p amp1_n gate1_p vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 0.8 mA at rest
Xamp1_n amp1_p gate1_n vss vss sg13_lv_nmos w=16u l=0.13u ng=8
Xrload1_p vdd amp1_p vss rppd w=2u l=6u ; 820 ohm
Xrload1_n vdd amp1_n vss rppd w=2u l=6u

* second amplifier
Xcgate2_p amp1_p gate2_p cap_cmim w=10u l=10u ; 150 fF
Xcgate2_n amp1_n gate2_n cap_cmim w=10u l=10u
Xamp2_p amp2_n gate2_p vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 0.8 mA at rest
Xamp2_n amp2_p gate2_n vss vss sg13_lv_nmos w=16u l=0.13u ng=8
Xrload2_p vdd amp2_p vss rppd w=2u l=4.2u ; 580 ohm
Xrload2_n vdd amp2_n vss rppd w=2u l=4.2u

* output inverters
* Each output inverter is AC-coupled and self-biased. A chain of smaller
* inverters in front of it loses the swing at ss, where the first stage can only
* slew about 0.5 V in a 76 ps half period.
Xcout_p amp2_p drive_p cap_cmim w=16u l=16u ; 380 fF, about 4x the inverter input
Xcout_n amp2_n drive_n cap_cmim w=16u l=16u
Xrfeedback_p clk_out_n drive_p vss rppd w=0.5u l=40u ; 20 kohm
Xrfeedback_n clk_out_p drive_n vss rppd w=0.5u l=40u
Xout_pn clk_out_n drive_p vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ; 50 fF load at 6.56 GHz and ss
Xout_pp clk_out_n drive_p vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=8 ; 2.2x balances rise and fall at ss
Xout_nn clk_out_p drive_n vss vss sg13_lv_nmos w=12u l=0.13u ng=4
Xout_np clk_out_p drive_n vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=8

.ends outbuf
