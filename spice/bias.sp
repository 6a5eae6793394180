* bias: constant-gm reference, branch currents, VCO gate bias and tuning levels
.subckt bias en ibias_sspd ibias_vcobuf ibias_div2 ibias_fll ibias_outbuf ibias_wincmp vbn vmid vlo vhi vdd vss

* constant-gm core, 50 uA a branch
XMn1 gate_n gate_n vss vss sg13_lv_nmos w=4u l=1u ; long L for output resistance
XMn2 gate_p gate_n deg vss sg13_lv_nmos w=16u l=1u ; K = 4
XRb deg vss vss rppd w=1u l=12u ; sets gm; rppd tracks the pump's own resistors
XMp1 gate_n gate_p vdd vdd sg13_lv_pmos w=8u l=1u
XMp2 gate_p gate_p vdd vdd sg13_lv_pmos w=8u l=1u

* start-up, pulls gate_p low while the core carries no current
XMs1 gate_p kick vss vss sg13_lv_nmos w=2u l=0.13u
XMs2 kick gate_n vss vss sg13_lv_nmos w=2u l=0.13u
XMs3 kick en_b vdd vdd sg13_lv_pmos w=0.5u l=1u ; weak pull-up, loses to Ms2 once running

* enable
XMe1 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMe2 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMe3 gate_p en vdd vdd sg13_lv_pmos w=1u l=0.13u ; mirrors off while disabled
XMe4 gate_n en_b vss vss sg13_lv_nmos w=1u l=0.13u
XMe5 kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* branch currents, 50 uA each into the blocks' NMOS diodes
XMo1 ibias_sspd gate_p vdd vdd sg13_lv_pmos w=8u l=1u
XMo2 ibias_vcobuf gate_p vdd vdd sg13_lv_pmos w=8u l=1u
XMo3 ibias_div2 gate_p vdd vdd sg13_lv_pmos w=8u l=1u
XMo4 ibias_fll gate_p vdd vdd sg13_lv_pmos w=8u l=1u
XMo5 ibias_outbuf gate_p vdd vdd sg13_lv_pmos w=8u l=1u
XMo6 ibias_wincmp gate_p vdd vdd sg13_lv_pmos w=8u l=1u

* VCO gate bias from a 1/40 replica of the core NMOS and its Rs2
XMo7 vbn gate_p vdd vdd sg13_lv_pmos w=31u l=1u ; 190 uA, the core runs at about 25x the replica at its lower drain voltage
XMrep vbn vbn rep_src vss sg13_lv_nmos w=1u l=0.13u ; core NMOS 40 um / 40
XRrep rep_src vss vss rppd w=1.25u l=1u ; Rs2 x 40

* tuning levels
XRl1 vdd vhi vss rppd w=0.5u l=68u ; 35 kohm, vhi = 0.71 vdd
XRl2 vhi vmid vss rppd w=0.5u l=48u ; 25 kohm, vmid = vdd / 2
XRl3 vmid vlo vss rppd w=0.5u l=48u
XRl4 vlo ladder_foot vss rppd w=0.5u l=68u ; vlo = 0.29 vdd
XMl ladder_foot en vss vss sg13_lv_nmos w=4u l=0.13u ; ladder off while disabled
.ends bias
