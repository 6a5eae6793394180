* outbuf: CML to CMOS clock driver
.subckt outbuf cml_p cml_n ibias clk_out_p clk_out_n vdd vss

* bias
Xdiode ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ; reference, same length as the amplifiers
Xrgate1_p ibias gate1_p vss rppd w=0.5u l=20u ; 10 kohm
Xrgate1_n ibias gate1_n vss rppd w=0.5u l=20u
Xrgate2_p ibias gate2_p vss rppd w=0.5u l=20u
Xrgate2_n ibias gate2_n vss rppd w=0.5u l=20u
Xrgate3_p ibias gate3_p vss rppd w=0.5u l=20u
Xrgate3_n ibias gate3_n vss rppd w=0.5u l=20u

* Three tail-less amplifiers, each dropping about 0.45 V across its load at tt. Two stages with an 820 ohm
* first load left that stage in triode with 84 uA into ibias, and could not swing clk_out past 20 and 80 %
* of vdd at 7 GHz at ss_125C_1v14 with the passives at bcs. At every corner and crossing each amplifier
* keeps Vds at least 0.12 V above Vdsat with 84 uA into ibias, and 0.39 V with 50 uA.

* first amplifier
Xcgate1_p cml_p gate1_p cap_cmim w=14u l=14u ; 290 fF, so the gate takes most of the CML swing
Xcgate1_n cml_n gate1_n cap_cmim w=14u l=14u
Xamp1_p amp1_n gate1_p vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ; 0.68 mA at rest at tt
Xamp1_n amp1_p gate1_n vss vss sg13_lv_nmos w=12u l=0.13u ng=6
Xrload1_p vdd amp1_p vss rppd w=2u l=4.8u ; 660 ohm
Xrload1_n vdd amp1_n vss rppd w=2u l=4.8u

* second amplifier
Xcgate2_p amp1_p gate2_p cap_cmim w=14u l=14u
Xcgate2_n amp1_n gate2_n cap_cmim w=14u l=14u
Xamp2_p amp2_n gate2_p vss vss sg13_lv_nmos w=12u l=0.13u ng=6
Xamp2_n amp2_p gate2_n vss vss sg13_lv_nmos w=12u l=0.13u ng=6
Xrload2_p vdd amp2_p vss rppd w=2u l=4.8u
Xrload2_n vdd amp2_n vss rppd w=2u l=4.8u

* third amplifier
Xcgate3_p amp2_p gate3_p cap_cmim w=14u l=14u
Xcgate3_n amp2_n gate3_n cap_cmim w=14u l=14u
Xamp3_p amp3_n gate3_p vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 0.91 mA at rest at tt
Xamp3_n amp3_p gate3_n vss vss sg13_lv_nmos w=16u l=0.13u ng=8
Xrload3_p vdd amp3_p vss rppd w=2u l=3.5u ; 490 ohm
Xrload3_n vdd amp3_n vss rppd w=2u l=3.5u

* output inverters
* Each output inverter is AC-coupled and self-biased. A chain of smaller
* inverters in front of it loses the swing at ss, where the first stage can only
* slew about 0.5 V in a 76 ps half period.
Xcout_p amp3_p drive_p cap_cmim w=16u l=16u ; 380 fF, about 4x the inverter input
Xcout_n amp3_n drive_n cap_cmim w=16u l=16u
Xrfeedback_p clk_out_n drive_p vss rppd w=0.5u l=40u ; 20 kohm
Xrfeedback_n clk_out_p drive_n vss rppd w=0.5u l=40u
Xout_pn clk_out_n drive_p vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ; 50 fF load at 6.56 GHz and ss
Xout_pp clk_out_n drive_p vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=8 ; 2.2x balances rise and fall at ss
Xout_nn clk_out_p drive_n vss vss sg13_lv_nmos w=12u l=0.13u ng=4
Xout_np clk_out_p drive_n vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=8

.ends outbuf
