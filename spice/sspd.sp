* sspd: sub-sampling phase detector with gm pump
.subckt sspd tank_b ref_clk pd_en ibias cp_out vdd vss

* bias
XMb ibias ibias vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 ; 12.5 uA a unit
XMs fo ibias vss vss sg13_lv_nmos w=24u l=0.13u ng=8 ; 750 uA at tt from 50 uA, short to keep the follower load small

* tank follower
XCc tank_b fg cap_cmim w=8.2u l=8.2u ; 100 fF, tank load 13 fF with the follower input
XRb fg vdd vss rppd w=0.5u l=40u ; 20 kohm gate bias, high-pass corner 67 MHz at tt (55 to 82 MHz over corners)
XMf vdd fg fo vss sg13_lv_nmos w=16u l=0.13u ng=8 ; wider only loads the tank more

* follower mean
XRm fo fm vss rppd w=0.5u l=10u ; 5 kohm
XCm fm vss cap_cmim w=36.5u l=36.5u ; 2 pF, so the replica switch barely kicks the mean

* sampling clock and pump enable
XMi1 clk_b ref_clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; fast fall sets the sampling instant
XMi2 clk_b ref_clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMi3 clk_d clk_b vss vss sg13_lv_nmos w=1u l=0.13u ; only the dummies, one delay late
XMi4 clk_d clk_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMa1 en_b ref_clk vdd vdd sg13_lv_pmos w=2u l=0.13u ; NAND drives the PMOS output switch
XMa2 en_b pd_en vdd vdd sg13_lv_pmos w=2u l=0.13u
XMa3 en_b ref_clk na vss sg13_lv_nmos w=2u l=0.13u
XMa4 na pd_en vss vss sg13_lv_nmos w=2u l=0.13u
XMe1 en en_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMe2 en en_b vss vss sg13_lv_nmos w=1u l=0.13u

* samplers, signal and mean
XMsn fo clk_b hold vss sg13_lv_nmos w=6u l=0.13u ng=2 ; NMOS only, a PMOS barely conducts at the 0.47 V follower level
XMrn fm clk_b hold_ref vss sg13_lv_nmos w=6u l=0.13u ng=2 ; replica so that injection cancels
XMdn hold clk_d hold vss sg13_lv_nmos w=3u l=0.13u ; half-size dummies, clocked after the switch opens
XMqn hold_ref clk_d hold_ref vss sg13_lv_nmos w=3u l=0.13u

* While the sampler holds, a copy of its switch parks fo on a load like the hold node's. Without it the
* follower's input took 0.37 fF more from tank_b in track than in hold at tt, which swung the oscillator
* by about 0.5 MHz every reference period (1.6 mrad of 200 MHz phase modulation with vtune held).
XMpk fo clk_d park vss sg13_lv_nmos w=6u l=0.13u ng=2 ; same as the sampler, so its channel and junction match
XCpk park vss cap_cmim w=2.9u l=2.9u ; 13 fF, sets the track and hold loads on tank_b equal within 0.04 fF at five corners

* degenerated PMOS pair, the follower level is too low for an NMOS tail
XMx pbias ibias vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 ; 50 uA into the PMOS bias diode
XMpb pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u m=2
XMt1 s1 pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ; 25 uA, wide for headroom under the pair
XMt2 s2 pbias vdd vdd sg13_lv_pmos w=8u l=0.5u
XRs s1 s2 vss rppd w=0.5u l=8u ; 4.2 kohm, degeneration steadies gm over corners
XM1 d1 hold s1 s1 sg13_lv_pmos w=8u l=0.13u ng=4 ; own well, moderate inversion (gm/Id 15.5 per volt at tt)
XM2 d2 hold_ref s2 s2 sg13_lv_pmos w=8u l=0.13u ng=4
XMl1 d1 d1 vss vss sg13_lv_nmos w=1.5u l=0.75u ; 2.25x the area of 1/0.5 um for matching, 2/1 um lost 5 % of Kpd at ss
XMl2 d2 d2 vss vss sg13_lv_nmos w=1.5u l=0.75u ; W/L kept, so the currents stay put

* output mirrors
XMm1 p3 d1 vss vss sg13_lv_nmos w=1.5u l=0.75u
XMp3 p3 p3 vdd vdd sg13_lv_pmos w=3u l=0.35u ; shorter than the NMOS side to settle within the pump window
XMop cp_out p3 sp vdd sg13_lv_pmos w=1.9u l=0.35u m=4 ; sources on the sample side, 2.53x sets Kpd, which centres the bandwidth between ss and ff
XMon cp_out d2 sn vss sg13_lv_nmos w=0.95u l=0.75u m=4 ; sinks on the mean side, same ratio

* output switches at the sources to keep injection off cp_out
XMwp sp en_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMwn sn en vss vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends sspd
