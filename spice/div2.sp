* div2: CML divide-by-2 with CMOS output
.subckt div2 cml_p cml_n ibias clk_div2 vdd vss

* clock coupling
* The latches have no tail. The clock switches are AC-coupled and biased as
* mirrors of the reference, which leaves room for the stack at 1.14 V.
Xdiode ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ; reference, same length as the clock switches
Xrbias_p ibias clock_p vss rppd w=0.5u l=20u ; 10 kohm
Xrbias_n ibias clock_n vss rppd w=0.5u l=20u
Xcclock_p cml_p clock_p cap_cmim w=10u l=10u ; 150 fF, about 4x the switch gates
Xcclock_n cml_n clock_n cap_cmim w=10u l=10u

* master latch
Xmaster_clock_t master_track clock_p vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ; 0.6 mA at rest
Xmaster_clock_h master_hold clock_n vss vss sg13_lv_nmos w=12u l=0.13u ng=4
Xmaster_in_p master_n slave_n master_track vss sg13_lv_nmos w=10u l=0.13u ng=4
Xmaster_in_n master_p slave_p master_track vss sg13_lv_nmos w=10u l=0.13u ng=4
Xmaster_hold_p master_n master_p master_hold vss sg13_lv_nmos w=10u l=0.13u ng=4 ; loop gain near 2 with 680 ohm
Xmaster_hold_n master_p master_n master_hold vss sg13_lv_nmos w=10u l=0.13u ng=4
Xrmaster_p vdd master_p vss rppd w=2u l=5u ; 680 ohm
* Xrmaster_n is 5 % longer on purpose. A perfectly symmetric divider sits at its
* metastable point in simulation and never starts.
Xrmaster_n vdd master_n vss rppd w=2u l=5.25u
* The master outputs carry 60 fF each to pull the free-running frequency from 5 to 6 GHz
* down to 3.2 to 4.1 GHz, where a weak clock can lock it to the 2.9 to 3.55 GHz band.
* The slave is left fast to keep the swing that the CML to CMOS stage needs at 3.55 GHz.
Xcmaster_p master_p vss cap_cmim w=6.3u l=6.3u
Xcmaster_n master_n vss cap_cmim w=6.3u l=6.3u

* slave latch
Xslave_clock_t slave_track clock_n vss vss sg13_lv_nmos w=12u l=0.13u ng=4
Xslave_clock_h slave_hold clock_p vss vss sg13_lv_nmos w=12u l=0.13u ng=4
Xslave_in_p slave_n master_p slave_track vss sg13_lv_nmos w=10u l=0.13u ng=4
Xslave_in_n slave_p master_n slave_track vss sg13_lv_nmos w=10u l=0.13u ng=4
Xslave_hold_p slave_n slave_p slave_hold vss sg13_lv_nmos w=10u l=0.13u ng=4
Xslave_hold_n slave_p slave_n slave_hold vss sg13_lv_nmos w=10u l=0.13u ng=4
Xrslave_p vdd slave_p vss rppd w=2u l=5u
Xrslave_n vdd slave_n vss rppd w=2u l=5u

* CML to CMOS
Xcsquare slave_p square_in cap_cmim w=6.3u l=6.3u ; 60 fF
Xrsquare square_out square_in vss rppd w=0.5u l=40u ; 20 kohm self-bias
Xsquare_n square_out square_in vss vss sg13_lv_nmos w=2u l=0.13u
Xsquare_p square_out square_in vdd vdd sg13_lv_pmos w=4u l=0.13u ; 2x balances rise and fall at ss
* Xdrive1_n is narrower than the first stage, so its trip point sits a little higher
* and clk_div2 rests low at DC. With clk_div2 at mid-rail the operating point of
* the TSPC stages behind it does not converge at tt and ff.
Xdrive1_n drive square_out vss vss sg13_lv_nmos w=1.7u l=0.13u
Xdrive1_p drive square_out vdd vdd sg13_lv_pmos w=4u l=0.13u
Xdrive2_n clk_div2 drive vss vss sg13_lv_nmos w=2u l=0.13u
Xdrive2_p clk_div2 drive vdd vdd sg13_lv_pmos w=4u l=0.13u
Cwclk clk_div2 vss 5f ; wire to divtspc, est. 50 um

.ends div2
