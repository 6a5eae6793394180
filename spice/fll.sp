* fll: helper PFD with dead zone and gated pump
.subckt fll ref_clk div32 fll_en ibias cp_out fll_active fll_far vdd vss

* bias
XMbias ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ; 50 uA diode, long L for mirror match
XMpref pbias ibias vss vss sg13_lv_nmos w=4u l=0.5u ; 50 uA into the PMOS diode
XMpdio pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u
XCpb vdd pbias cap_cmim w=8u l=8u ; holds pbias against switch kicks
XCnb ibias vss cap_cmim w=8u l=8u ; holds ibias against switch kicks

* phase-frequency detector
XFup up upb ref_clk vdd rstb vdd vss sg13g2_dfrbp_1
XFdn dn dnb div32 vdd rstb vdd vss sg13g2_dfrbp_1
XGboth nboth up dn vdd vss sg13g2_nand2_1
XGbuf both nboth vdd vss sg13g2_inv_1

* reset delay
XMrp rstb both vdd vdd sg13_lv_pmos w=0.5u l=0.4u ; long L sets the reset pulse
XMrn rstb both vss vss sg13_lv_nmos w=0.3u l=0.4u ; long L sets the reset pulse
XCrst rstb vss cap_cmim w=2u l=2u ; with the long-L inverter, widens the reset pulse

* dead-zone ramps
* Each ramp charges only while its own output is high and the other is low.
* It is cleared hard by the other output, and the pump is stopped directly by that output.
XMua xua dn vdd vdd sg13_lv_pmos w=6u l=0.13u ; wide, keeps the ramp source in saturation
XMub xub upb xua vdd sg13_lv_pmos w=6u l=0.13u ; wide, keeps the ramp source in saturation
XMuc xup pbias xub vdd sg13_lv_pmos w=4u l=0.25u m=6 ; 300 uA ramp current
XMur xup dn vss vss sg13_lv_nmos w=1u l=0.13u ; fast clear when div32 arrives
XMuk xup upb vss vss sg13_lv_nmos w=0.3u l=0.5u ; weak clear between comparisons
XCup xup vss cap_cmim w=1.2u l=1.2u ; trims the dead zone
XMda xda up vdd vdd sg13_lv_pmos w=6u l=0.13u ; wide, keeps the ramp source in saturation
XMdb xdb dnb xda vdd sg13_lv_pmos w=6u l=0.13u ; wide, keeps the ramp source in saturation
XMdc xdn pbias xdb vdd sg13_lv_pmos w=4u l=0.25u m=6 ; 300 uA ramp current
XMdr xdn up vss vss sg13_lv_nmos w=1u l=0.13u ; fast clear when ref_clk arrives
XMdk xdn dnb vss vss sg13_lv_nmos w=0.3u l=0.5u ; weak clear between comparisons
XCdn xdn vss cap_cmim w=1.2u l=1.2u ; trims the dead zone

* ramp thresholds
XMut1 xupn xup vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; skewed low, trips near 0.5 V
XMut2 xupn xup vss vss sg13_lv_nmos w=1.5u l=0.13u ; skewed low, trips near 0.5 V
XGut xupt xupn vdd vss sg13g2_inv_1
XMdt1 xdnn xdn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; skewed low, trips near 0.5 V
XMdt2 xdnn xdn vss vss sg13_lv_nmos w=1.5u l=0.13u ; skewed low, trips near 0.5 V
XGdt xdnt xdnn vdd vss sg13g2_inv_1

* beyond the zone
XGeu eub xupt dnb vdd vss sg13g2_nand2_1
XGed edb xdnt upb vdd vss sg13g2_nand2_1

* pump gating
XGen enb fll_en vdd vss sg13g2_inv_1
XMei1 eu eub vdd vdd sg13_lv_pmos w=2u l=0.13u
XMei2 eu eub vss vss sg13_lv_nmos w=1u l=0.13u
XMgu1 gup eu vdd vdd sg13_lv_pmos w=3u l=0.13u
XMgu2 gup fll_en vdd vdd sg13_lv_pmos w=3u l=0.13u
XMgu3 gup eu gua vss sg13_lv_nmos w=4u l=0.13u ; drives the 16 um switch gate
XMgu4 gua fll_en vss vss sg13_lv_nmos w=4u l=0.13u ; drives the 16 um switch gate
XMgd1 gda enb vdd vdd sg13_lv_pmos w=4u l=0.13u ; drives the 6 um switch gate
XMgd2 gdn edb gda vdd sg13_lv_pmos w=4u l=0.13u ; drives the 6 um switch gate
XMgd3 gdn edb vss vss sg13_lv_nmos w=1.5u l=0.13u
XMgd4 gdn enb vss vss sg13_lv_nmos w=1u l=0.13u

* pump
XMsrc psrc pbias vdd vdd sg13_lv_pmos w=8u l=0.5u m=16 ; 800 uA, 16 times the reference
XMswp cp_out gup psrc vdd sg13_lv_pmos w=16u l=0.13u ; wide, the source needs the headroom at 0.9 V
XMswn cp_out gdn nsnk vss sg13_lv_nmos w=6u l=0.13u
XMsnk nsnk ibias vss vss sg13_lv_nmos w=4u l=0.5u m=16 ; 800 uA, 16 times the reference
Cwcp cp_out vss 10f ; wire to lpf, est. 100 um

* activity flag
* The flag is set by the same decision that drives the pump and cleared once both outputs are low.
* It is copied to fll_active while both outputs are high, before that clear.
XGbusy busy upb dnb vdd vss sg13g2_nand2_1
XGhit hit eub edb hitb vdd vss sg13g2_nand3_1
XGhitb hitb hit busy vdd vss sg13g2_nand2_1
XMlp1 lpa nboth vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlp2 store hit lpa vdd sg13_lv_pmos w=1u l=0.13u
XMln2 store hit lna vss sg13_lv_nmos w=0.5u l=0.13u
XMln1 lna both vss vss sg13_lv_nmos w=0.5u l=0.13u
XMkp store fll_active vdd vdd sg13_lv_pmos w=0.15u l=1u ; weak keeper
XMkn store fll_active vss vss sg13_lv_nmos w=0.15u l=1u ; weak keeper
XGout fll_active store vdd vss sg13g2_inv_1
Cwact fll_active vss 5f ; wire to logic, est. 50 um

Rfar_interim fll_far vss 1meg
.ends fll
