* fll: helper PFD with acquisition and far zones, pump gated by fll_en, the divider hold and the window
.subckt fll ref_clk div32 div_hold fll_en win_lo win_hi ibias cp_out fll_active fll_far div_rst vdd vss

* bias
XMbias ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ; 50 uA diode, long L for mirror match
XMpref pbias ibias vss vss sg13_lv_nmos w=4u l=0.5u ; 50 uA into the PMOS diode
XMpdio pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u
XCpb vdd pbias cap_cmim w=25u l=25u ; holds the ramp current while the ramp sources switch
XCnb ibias vss cap_cmim w=8u l=8u ; holds ibias against switch kicks

* divider hold, retimed on the reference
XFhold div_rst div_rst_n ref_clk div_hold vdd vdd vss sg13g2_dfrbp_1

* reference delay
* The PFD sees the reference about 0.5 ns late, which centres the first div32 edge after a hold in the
* acquisition zone. They are logic delays, so they follow most of the change of the divider's latency
* from the release over corners.
XDr1 ref_m ref_clk vdd vss sg13g2_dlygate4sd3_1
XDr2 ref_d ref_m vdd vss sg13g2_dlygate4sd1_1

* PFD hold
* The same delay on div_rst releases the PFD after the delayed edge that follows the release, so
* the first comparison is the next reference edge against the first div32 edge.
XDh1 hold_m div_rst vdd vss sg13g2_dlygate4sd3_1
XDh2 pfd_hold hold_m vdd vss sg13g2_dlygate4sd1_1

* pump armed by the first div32 edge after the hold
* div_hold clears it too, at Close before the next reference edge raises div_rst.
XGarm arm_b div_hold div_rst vdd vss sg13g2_nor2_1
XFarm armed armed_n div32 vdd arm_b vdd vss sg13g2_dfrbp_1

* pump enables, each direction blocked at its end of the window
* fll_en rises with div_hold at Close, and armed clears 0.2 to 0.4 ns later, so a down ramp left tripped
* from before the hold pulled vtune down (0.617 V against a 0.634 V preset one reference period into Close
* at tt). The enable therefore also waits for a delayed copy of fll_en (0.46 ns at tt), and still falls with
* fll_en itself.
XDe1 fll_en_m fll_en vdd vss sg13g2_dlygate4sd3_1
XDe2 fll_en_d fll_en_m vdd vss sg13g2_dlygate4sd1_1
XGen en_n fll_en fll_en_d armed vdd vss sg13g2_nand3_1
XGup up_en en_n win_hi vdd vss sg13g2_nor2_1
XGdn dn_en en_n win_lo vdd vss sg13g2_nor2_1

* phase-frequency detector
XFup up upb ref_d vdd rstb vdd vss sg13g2_dfrbp_1
XFdn dn dnb div32 vdd rstb vdd vss sg13g2_dfrbp_1
XGboth nboth up dn vdd vss sg13g2_nand2_1
XGbuf both nboth vdd vss sg13g2_inv_1

* reset delay, held low through the divider hold
XMrh rsth pfd_hold vdd vdd sg13_lv_pmos w=1u l=0.2u
XMrp rstb both rsth vdd sg13_lv_pmos w=1u l=0.2u ; L sets the reset pulse and the minimum pump pulse, twice the width in the stack
XMrn rstb both vss vss sg13_lv_nmos w=0.3u l=0.2u ; L sets the reset pulse and the minimum pump pulse
XMrr rstb pfd_hold vss vss sg13_lv_nmos w=0.3u l=0.2u

* ramp supplies
* xub is high only while up leads. It is pulled low at the later edge so that the sources stop at once,
* and between comparisons so that every ramp starts from the same state.
XMua xua dn vdd vdd sg13_lv_pmos w=5u l=0.13u ; the sources run at low overdrive, so this width sets the ramp rate
XMub xub upb xua vdd sg13_lv_pmos w=5u l=0.13u ; the sources run at low overdrive, so this width sets the ramp rate
XMuh xub dn vss vss sg13_lv_nmos w=1u l=0.13u
XMug xub upb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMda xda up vdd vdd sg13_lv_pmos w=5u l=0.13u ; the sources run at low overdrive, so this width sets the ramp rate
XMdb xdb dnb xda vdd sg13_lv_pmos w=5u l=0.13u ; the sources run at low overdrive, so this width sets the ramp rate
XMdh xdb up vss vss sg13_lv_nmos w=1u l=0.13u
XMdg xdb dnb vss vss sg13_lv_nmos w=0.5u l=0.13u

* acquisition ramps
* A ramp holds its level from the later edge until rstb rises again. Once over the threshold it keeps
* the pump on for that whole time, which gives the minimum pulse at the zone edge.
XMuc xup pbias xub vdd sg13_lv_pmos w=4u l=0.25u m=6
XMuf xup xupn vdd vdd sg13_lv_pmos w=2u l=0.13u ; settles a ramp held near the threshold within the reset pulse
XMuk xup rstb xuk vss sg13_lv_nmos w=3u l=0.13u ; must overcome the 2 um feedback
XMuq xuk upb vss vss sg13_lv_nmos w=3u l=0.13u ; must overcome the 2 um feedback
XCup xup vss cap_cmim w=1.2u l=1.2u ; trims the zone
XMdc xdn pbias xdb vdd sg13_lv_pmos w=4u l=0.25u m=6
XMdf xdn xdnn vdd vdd sg13_lv_pmos w=2u l=0.13u ; settles a ramp held near the threshold within the reset pulse
XMdk xdn rstb xdk vss sg13_lv_nmos w=3u l=0.13u ; must overcome the 2 um feedback
XMdq xdk dnb vss vss sg13_lv_nmos w=3u l=0.13u ; must overcome the 2 um feedback
XCdn xdn vss cap_cmim w=1.2u l=1.2u ; trims the zone

* far ramp
XMfu xfar pbias xub vdd sg13_lv_pmos w=4u l=0.25u m=2
XMfd xfar pbias xdb vdd sg13_lv_pmos w=4u l=0.25u m=2
XMfk1 xfar rstb xfa vss sg13_lv_nmos w=1u l=0.13u
XMfk2 xfa upb xfb vss sg13_lv_nmos w=1u l=0.13u
XMfk3 xfb dnb vss vss sg13_lv_nmos w=1u l=0.13u
XCfar xfar vss cap_cmim w=3.2u l=3.2u ; sets the far zone at about twice the acquisition zone

* thresholds
XMut1 xupn xup vdd vdd sg13_lv_pmos w=1u l=0.5u ; long L for gain at a held ramp level
XMut2 xupn xup vss vss sg13_lv_nmos w=1u l=0.5u ; long L for gain at a held ramp level
XGut xupt xupn vdd vss sg13g2_inv_1
XMdt1 xdnn xdn vdd vdd sg13_lv_pmos w=1u l=0.5u ; long L for gain at a held ramp level
XMdt2 xdnn xdn vss vss sg13_lv_nmos w=1u l=0.5u ; long L for gain at a held ramp level
XGdt xdnt xdnn vdd vss sg13g2_inv_1
XMft1 xfarn xfar vdd vdd sg13_lv_pmos w=1u l=0.13u
XMft2 xfarn xfar vss vss sg13_lv_nmos w=1u l=0.13u
XGft xfart xfarn vdd vss sg13g2_inv_1
XMfl xfarn xfart vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak latch, the clear must still win

* pump gating
XMgu1 gup xupt vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; small, xupt also feeds the flag
XMgu2 gup up_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMgu3 gup xupt gua vss sg13_lv_nmos w=2u l=0.13u ; small, xupt also feeds the flag
XMgu4 gua up_en vss vss sg13_lv_nmos w=2u l=0.13u

* pump
* The mirror gates are filtered so that the current sources' turn-on kick stays off pbias and ibias.
* Unfiltered, the kick slowed the next comparison's ramp and the zone edge moved with the last result.
XRpg pbias pgate vss rppd w=0.5u l=38u
XCpg vdd pgate cap_cmim w=20u l=20u
XRng ibias ngate vss rppd w=0.5u l=38u
XCng ngate vss cap_cmim w=20u l=20u
XMsrc psrc pgate vdd vdd sg13_lv_pmos w=8u l=0.5u m=16 ; 800 uA, 16 times the reference
XMswp cp_out gup psrc vdd sg13_lv_pmos w=16u l=0.13u ; wide, the source needs the headroom at 0.9 V
XMen cp_out dn_en nen vss sg13_lv_nmos w=12u l=0.13u ; wide for the headroom at 0.35 V
XMswn nen xdnt nsnk vss sg13_lv_nmos w=6u l=0.13u
XMsnk nsnk ngate vss vss sg13_lv_nmos w=4u l=0.5u m=18 ; 900 uA, 18 times the reference, so its charge comes close to the source's
Cwcp cp_out vss 10f ; wire to lpf, est. 100 um

* acquisition flag
* A trip sets the flag whenever it happens. The flag is cleared only while both outputs are high and
* neither ramp has tripped, so it always agrees with the pump.
XMap1 apa nboth vdd vdd sg13_lv_pmos w=1u l=0.13u
XMap2 apb xupt apa vdd sg13_lv_pmos w=1u l=0.13u
XMap3 store xdnt apb vdd sg13_lv_pmos w=1u l=0.13u
XMan1 store xupt vss vss sg13_lv_nmos w=0.5u l=0.13u
XMan2 store xdnt vss vss sg13_lv_nmos w=0.5u l=0.13u
XMkp store fll_active vdd vdd sg13_lv_pmos w=0.15u l=1u ; weak keeper
XMkn store fll_active vss vss sg13_lv_nmos w=0.15u l=1u ; weak keeper
XMah store pfd_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ; no comparison yet while the divider is held
XGout fll_active store vdd vss sg13g2_inv_1
Cwact fll_active vss 5f ; wire to logic, est. 50 um

* far flag
XMfp1 fpa nboth vdd vdd sg13_lv_pmos w=1u l=0.13u
XMfp2 fstore xfart fpa vdd sg13_lv_pmos w=1u l=0.13u
XMfn fstore xfart vss vss sg13_lv_nmos w=0.5u l=0.13u
XMfkp fstore fll_far vdd vdd sg13_lv_pmos w=0.15u l=1u ; weak keeper
XMfkn fstore fll_far vss vss sg13_lv_nmos w=0.15u l=1u ; weak keeper
XGfar fll_far fstore vdd vss sg13g2_inv_1
Cwfar fll_far vss 5f ; wire to logic, est. 50 um
Cwrst div_rst vss 5f ; wire to divtspc, est. 50 um
.ends fll
