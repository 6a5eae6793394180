* fll: helper PFD with dead zone and gated pump
.subckt fll ref_clk div32 fll_en ibias cp_out fll_active vdd vss

* bias
XMbias ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ; 50 uA diode, long L for mirror match
XMpref pbias ibias vss vss sg13_lv_nmos w=4u l=0.5u ; 50 uA into the PMOS diode
XMpdio pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ; PMOS reference
XCpb vdd pbias cap_cmim w=8u l=8u ; holds pbias against switch kicks
XCnb ibias vss cap_cmim w=8u l=8u ; holds the NMOS gate likewise

* phase-frequency detector
XFup up upb ref_clk vdd rstb vdd vss sg13g2_dfrbp_1
XFdn dn dnb div32 vdd rstb vdd vss sg13g2_dfrbp_1
XGboth nboth up dn vdd vss sg13g2_nand2_1
XMbp both nboth vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMbn both nboth vss vss sg13_lv_nmos w=0.4u l=0.13u

* reset delay
XMrp rstb both vdd vdd sg13_lv_pmos w=0.5u l=0.4u ; long L sets the reset pulse
XMrn rstb both vss vss sg13_lv_nmos w=0.3u l=0.4u ; long L sets the reset pulse
XCrst rstb vss cap_cmim w=2u l=2u ; about 6 fF, reset pulse of 0.2 ns

* dead-zone ramps
XMua xua dn vdd vdd sg13_lv_pmos w=6u l=0.13u
XMub xub upb xua vdd sg13_lv_pmos w=6u l=0.13u
XMuc xup pbias xub vdd sg13_lv_pmos w=4u l=0.25u m=2 ; 100 uA ramp current
XMur xup upb vss vss sg13_lv_nmos w=0.3u l=0.5u ; weak clear, keeps xup until the latch closes
XCup xup vss cap_cmim w=2.5u l=2.5u ; sets the 0.4 ns dead zone
XMda xda up vdd vdd sg13_lv_pmos w=6u l=0.13u
XMdb xdb dnb xda vdd sg13_lv_pmos w=6u l=0.13u
XMdc xdn pbias xdb vdd sg13_lv_pmos w=4u l=0.25u m=2 ; 100 uA ramp current
XMdr xdn dnb vss vss sg13_lv_nmos w=0.3u l=0.5u ; weak clear, keeps xdn until the latch closes
XCdn xdn vss cap_cmim w=2.5u l=2.5u ; sets the 0.4 ns dead zone

* ramp thresholds
XGut1 xupn xup vdd vss sg13g2_inv_1
XGut2 xupt xupn vdd vss sg13g2_inv_1
XGdt1 xdnn xdn vdd vss sg13g2_inv_1
XGdt2 xdnt xdnn vdd vss sg13g2_inv_1

* pump gating
XMgu1 gup xupt vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgu2 gup up vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgu3 gup dnb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgu4 gup fll_en vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgu5 gup xupt gua vss sg13_lv_nmos w=2u l=0.13u ; four-high stack drives the switch gate
XMgu6 gua up gub vss sg13_lv_nmos w=2u l=0.13u
XMgu7 gub dnb guc vss sg13_lv_nmos w=2u l=0.13u
XMgu8 guc fll_en vss vss sg13_lv_nmos w=2u l=0.13u
XGdn gdnb xdnt dn upb fll_en vdd vss sg13g2_nand4_1
XMgp gdn gdnb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMgn gdn gdnb vss vss sg13_lv_nmos w=1u l=0.13u

* pump
XMsrc psrc pbias vdd vdd sg13_lv_pmos w=8u l=0.5u m=16 ; 800 uA, 16 times the reference
XMswp cp_out gup psrc vdd sg13_lv_pmos w=16u l=0.13u
XMswn cp_out gdn nsnk vss sg13_lv_nmos w=6u l=0.13u
XMsnk nsnk ibias vss vss sg13_lv_nmos w=4u l=0.5u m=16 ; 800 uA, 16 times the reference
Cwcp cp_out vss 10f ; wire to lpf, est. 100 um

* activity latch
XMlp1 lpa nboth vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlp2 lpb xup lpa vdd sg13_lv_pmos w=1u l=0.13u
XMlp3 store xdn lpb vdd sg13_lv_pmos w=1u l=0.13u
XMln1 store xup lna vss sg13_lv_nmos w=0.5u l=0.13u
XMln2 store xdn lna vss sg13_lv_nmos w=0.5u l=0.13u
XMln3 lna both vss vss sg13_lv_nmos w=0.5u l=0.13u
XMkp store fll_active vdd vdd sg13_lv_pmos w=0.15u l=1u ; weak keeper
XMkn store fll_active vss vss sg13_lv_nmos w=0.15u l=1u ; weak keeper
XGout fll_active store vdd vss sg13g2_inv_1
Cwact fll_active vss 5f ; wire to logic, est. 50 um

.ends fll
