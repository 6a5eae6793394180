* bias: constant-gm reference, branch currents, VCO gate bias and tuning levels
.subckt bias en ibias_sspd ibias_vcobuf ibias_div2 ibias_fll ibias_outbuf ibias_wincmp vbn vmid vlo vhi vdd vss

* constant-gm core, 52 uA a branch at tt, 37 to 82 uA over corners
XMn1 gate_n gate_n vss vss sg13_lv_nmos w=4u l=1u ; long L for output resistance
XMn2 gate_p gate_n deg vss sg13_lv_nmos w=16u l=1u ; K = 4
XRb deg vss vss rppd w=1u l=12u ; sets gm; rppd tracks the pump's own resistors
XMp1 gate_n gate_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; fingers of 8 um, as the kit's model scales them
XMp2 gate_p gate_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2

* start-up, pulls gate_p low while the core carries no current
XMs1 gate_p kick vss vss sg13_lv_nmos w=2u l=0.13u
XMs2 kick gate_n vss vss sg13_lv_nmos w=2u l=0.13u
XMs3 kick en_b vdd vdd sg13_lv_pmos w=0.15u l=20u ; weak, so Ms2 holds kick low and Ms1 off once running

* enable
XMe1 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMe2 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMe3 gate_p en vdd vdd sg13_lv_pmos w=1u l=0.13u ; mirrors off while disabled
XMe4 gate_n en_b vss vss sg13_lv_nmos w=1u l=0.13u
XMe5 kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* branch currents into the blocks' NMOS diodes
XMo1 ibias_sspd gate_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMo2 ibias_vcobuf gate_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMo3 ibias_div2 gate_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMo4 ibias_fll gate_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMo5 ibias_outbuf gate_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMo6 ibias_wincmp gate_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2

* VCO gate bias from a 1/40 replica of the core NMOS and its Rs2. Its own low-overdrive mirror keeps Mo7's Vsd
* 0.13 V or more above its Vdsat at every corner, so vbn does not follow vdd.
XMo8 vbn_pd gate_n vss vss sg13_lv_nmos w=4u l=1u ; one branch current
XMo9 vbn_pd vbn_pd vdd vdd sg13_lv_pmos w=64u l=1u ng=8
XMo7 vbn_raw vbn_pd vdd vdd sg13_lv_pmos w=144u l=1u ng=18
XMrep vbn_raw vbn_raw rep_src vss sg13_lv_nmos w=2u l=0.13u ; core NMOS 80 um / 40
XRrep rep_src vss vss rppd w=1.4u l=1u ; Rs2 x 40

* vbn filter, 100 kohm and 10 pF
XRf vbn_raw vbn vss rppd w=0.5u l=190u
XCf vbn vss cap_cmim w=81.6u l=81.6u
XMe6 vbn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; vbn at vss while disabled

* filter bypass for the first 200 ns after en rises
XRw en en_slow vss rppd w=0.5u l=276u
XCw en_slow vss cap_cmim w=36.5u l=36.5u
XMw1 en_late en_slow vss vss sg13_lv_nmos w=0.5u l=0.13u
XMw2 en_late en_slow vdd vdd sg13_lv_pmos w=1u l=0.13u
XMw3 fast_b en w_mid vss sg13_lv_nmos w=1u l=0.13u
XMw4 w_mid en_late vss vss sg13_lv_nmos w=1u l=0.13u
XMw5 fast_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMw6 fast_b en_late vdd vdd sg13_lv_pmos w=1u l=0.13u
XMw7 fast fast_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMw8 fast fast_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMf1 vbn_raw fast vbn vss sg13_lv_nmos w=8u l=0.13u ; sized with Mf2 for a fast settle and little charge into vbn as it opens
XMf2 vbn_raw fast_b vbn vdd sg13_lv_pmos w=16u l=0.13u ng=2

* level reference
* vlo, vmid and vhi are fixed fractions of ref, which is 1.26 times the source-gate voltage of Mr2 less the
* gate-source voltage of Mr3. The slow and fast corners move both thresholds by 45 to 55 mV in the same
* direction, so the shifts largely cancel in ref. Weights and current densities come from corner sweeps and
* leave tt at 27 C about 2.5 % above the four outer corners.
XMq1 ref_n ref_n vss vss sg13_lv_nmos w=16u l=4u ; own core at 6 uA a branch keeps the main core's start-up out of the levels
XMq2 ref_pg ref_n ref_deg vss sg13_lv_nmos w=64u l=4u ; K = 4, long L for supply rejection
XRq ref_deg vss vss rppd w=1u l=64u
XMq3 ref_n ref_pg vdd vdd sg13_lv_pmos w=32u l=4u
XMq4 ref_pg ref_pg vdd vdd sg13_lv_pmos w=32u l=4u
XMq5 ref_pg ref_kick vss vss sg13_lv_nmos w=0.5u l=1u
XMq6 ref_kick en_b vdd vdd sg13_lv_pmos w=0.15u l=20u ; pull-up weak enough that Mq7 holds ref_kick under 10 mV once running
XMq7 ref_kick ref_n vss vss sg13_lv_nmos w=8u l=1u
XMq8 ref_kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq9 ref_pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMq10 ref_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr1 ref_p ref_pg vdd vdd sg13_lv_pmos w=8u l=4u ; 3 uA, 1.4 uA of it through Mr2
XMr2 ref_p ref_g vss ref_p sg13_lv_pmos w=2u l=0.5u ; own well, no body effect
XRr1 ref_p ref_g vss rppd w=0.5u l=500u
XRr2 ref_g vss vss rppd w=0.5u l=130u
XMr3 vdd ref_p ref vss sg13_lv_nmos w=0.5u l=2u ; follower at 0.2 uA
XMr4 ref ref_n vss vss sg13_lv_nmos w=2u l=12u

* ladder driver
XMa1 a_tail gate_p vdd vdd sg13_lv_pmos w=1.5u l=1u ; 6 uA
XMa2 a_d1 ladder_fb a_tail a_tail sg13_lv_pmos w=4u l=1u
XMa3 a_d2 ref a_tail a_tail sg13_lv_pmos w=4u l=1u
XMa4 a_d1 a_d1 vss vss sg13_lv_nmos w=1u l=2u
XMa5 a_d2 a_d1 vss vss sg13_lv_nmos w=1u l=2u
XMa6 vhi a_d2 vss vss sg13_lv_nmos w=2.4u l=2u ; near the load's density, 1.3 mV input offset at tt
XMa7 vhi gate_p vdd vdd sg13_lv_pmos w=2.9u l=1u ; 10 uA, 4 uA of it into the ladder
XCa a_comp vhi cap_cmim w=25.8u l=25.8u ; 1 pF Miller
XRa a_d2 a_comp vss rppd w=0.5u l=38u ; 20 kohm nulling resistor

* tuning levels, 200 kohm ladder
* Lengths are corrected for the 70 ohm heads of each rppd so that the ratios hold exactly.
XRl1 vhi vmid_tap vss rppd w=0.5u l=114.21u
XRl2 vmid_tap vlo vss rppd w=0.5u l=114.21u
XRl3 vlo ladder_fb vss rppd w=0.5u l=45.85u
XRl4 ladder_fb vss vss rppd w=0.5u l=113.88u

* vmid buffer, class A
* 10 x 40 uA sinks or sources 400 uA, enough to move the 64 pF filter by 0.6 V and settle within 10 mV in
* 0.23 us at the slowest corner.
XMb1 b_tail gate_n vss vss sg13_lv_nmos w=3.2u l=1u ; 38 uA at tt, in triode at ss_125C_1v14 (Vds 0.31 V, Vdsat 0.34 V)
XMb2 b_p1 vmid_tap b_s1 vss sg13_lv_nmos w=24u l=0.5u ; wide for headroom, 0.18 V of Vds against 0.16 V of Vdsat at ss_125C_1v14
XMb3 b_p2 vmid b_s2 vss sg13_lv_nmos w=24u l=0.5u
XRb1 b_s1 b_tail vss rppd w=1u l=3.6u ; 1 kohm, lowers the loop gain for stability with the switches open
XRb2 b_s2 b_tail vss rppd w=1u l=3.6u
XMb4 b_p1 b_p1 vdd vdd sg13_lv_pmos w=8u l=1u ; low overdrive leaves headroom for the pair
XMb5 b_p2 b_p2 vdd vdd sg13_lv_pmos w=8u l=1u
XMb6 vmid b_p1 vdd vdd sg13_lv_pmos w=8u l=1u m=10
XMb7 b_n3 b_p2 vdd vdd sg13_lv_pmos w=8u l=1u
XMb8 b_n3 b_n3 vss vss sg13_lv_nmos w=1.5u l=1u
XMb9 vmid b_n3 vss vss sg13_lv_nmos w=1.5u l=1u m=10
XCb vmid vss cap_cmim w=115.5u l=115.5u ; 20 pF, keeps the overshoot under 17 % with the switches open
.ends bias
