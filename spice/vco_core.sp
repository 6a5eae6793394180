* vco_core: current-reuse LC core, varactors, 6-bit bank and tracking bank
.subckt vco_core tank_a tank_b vtune code5 code4 code3 code2 code1 code0 track3 track2 track1 track0 vbn vdd vss

* current-reuse pair
XRs1 vdd src_p vss rppd w=50u l=1u ; 6.6 ohm, gm1*Rs1 0.193 against gm2*Rs2 0.194 at rest, tt
XMp tank_a gate_p src_p vdd sg13_lv_pmos w=150u l=0.13u ng=30
XCcp tank_b gate_p cap_cmim w=17.3u l=17.3u ; 450 fF, trimmed from 600 fF to even the tank loads
XRbp gate_p tank_a vss rppd w=0.5u l=19u ; 10 kohm, PMOS diode in DC only
XRs2 src_n vss vss rppd w=56u l=1u ; 5.9 ohm, retrimmed for the wider NMOS
XMn tank_b gate_n src_n vss sg13_lv_nmos w=80u l=0.13u ng=20 ; wide for a low vbn and Vdsat, current set by the vbn replica
XCcn tank_a gate_n cap_cmim w=15.5u l=15.5u ; 360 fF, raised from 180 fF to even the tank loads
XRbn gate_n vbn vss rppd w=0.5u l=19u ; 10 kohm from the replica bias

* fixed tank capacitance
XCfix tank_a tank_b cap_cmim w=5.65u l=20u

* load balance on tank_a
XCd tank_a gate_d cap_cmim w=8.2u l=8.2u ; MOS load on tank_a against the detector's on tank_b
XRd gate_d vdd vss rppd w=0.5u l=40u
XMd vdd gate_d vdd vss sg13_lv_nmos w=16u l=0.13u ng=8 ; source at vdd, so it draws no current
XCbal tank_a vss cap_cmim w=6.6u l=6.6u ; 65 fF, evens the tank amplitudes of the drawn core

* varactors, gates AC-coupled and biased at vbn, so that their C-V step follows the NMOS threshold
XCva tank_a var_a cap_cmim w=12.65u l=12.65u ; 240 fF, about 4x the varactor
XCvb tank_b var_b cap_cmim w=12.65u l=12.65u
XRva var_a vbn vss rppd w=1u l=40u ; 10.5 kohm, settles the gates within a few ns of a start
XRvb var_b vbn vss rppd w=1u l=40u
XMva vtune var_a vtune vss sg13_lv_nmos w=12u l=0.5u ng=5 rfmode=1 ; sized for the Kvco at 0.6 V that the loop was fitted with
XMvb vtune var_b vtune vss sg13_lv_nmos w=12u l=0.5u ng=5 rfmode=1

* off level of the bank switch gates, 0.3 V above vss, so that no off switch sees more than 1.5 V from its swinging plates
XMl1 gate_off gate_off vss vss sg13_lv_nmos w=1u l=0.5u
XMl2 gate_off vss vdd vdd sg13_lv_pmos w=0.5u l=10u ; under 1 uA, drawn with en low too

* binary bank, one slice a bit
Xbit5 tank_a tank_b code5 gate_off vdd vss vco_slice wcap=81.62u units=32 wdrv=8u
Xbit4 tank_a tank_b code4 gate_off vdd vss vco_slice wcap=40.78u units=16 wdrv=4u
Xbit3 tank_a tank_b code3 gate_off vdd vss vco_slice wcap=20.37u units=8 wdrv=2u
Xbit2 tank_a tank_b code2 gate_off vdd vss vco_slice wcap=10.16u units=4 wdrv=1u
Xbit1 tank_a tank_b code1 gate_off vdd vss vco_slice wcap=5.05u units=2 wdrv=0.5u
Xbit0 tank_a tank_b code0 gate_off vdd vss vco_slice wcap=2.5u units=1 wdrv=0.5u

* tracking bank, four quarter-LSB units (unit switch, smaller plates)
Xtrack3 tank_a tank_b track3 gate_off vdd vss vco_slice wcap=1.55u lcap=1.55u units=1 wdrv=0.5u
Xtrack2 tank_a tank_b track2 gate_off vdd vss vco_slice wcap=1.55u lcap=1.55u units=1 wdrv=0.5u
Xtrack1 tank_a tank_b track1 gate_off vdd vss vco_slice wcap=1.55u lcap=1.55u units=1 wdrv=0.5u
Xtrack0 tank_a tank_b track0 gate_off vdd vss vco_slice wcap=1.55u lcap=1.55u units=1 wdrv=0.5u

.ends vco_core

* switched MIM pair with its driver; bit k scales width by 2^k
.subckt vco_slice tank_a tank_b control gate_off vdd vss wcap=2.5u lcap=2.5u units=1 wsw=5u fingers=2 wdrv=0.5u
XCa tank_a plate_a cap_cmim w={wcap} l={lcap} ; 9.78 fF a unit, widths corrected for the edge term
XCb tank_b plate_b cap_cmim w={wcap} l={lcap}
XMsw plate_a gate plate_b vss sg13_lv_nmos w={wsw} l=0.13u ng={fingers} m={units} ; whole unit switches, so junction cap scales exactly with weight
XRa plate_a control_b vss rppd w=0.5u l=30.5u m={units} ; 16 kohm a unit, m keeps its edge capacitance in step with the weight
XRb plate_b control_b vss rppd w=0.5u l=30.5u m={units}
XMi1n control_b control vss vss sg13_lv_nmos w={wdrv} l=0.13u ; drives the plate pulls
XMi1p control_b control vdd vdd sg13_lv_pmos w={2*wdrv} l=0.13u
XMi2n gate control_b gate_off vss sg13_lv_nmos w={wdrv} l=0.13u ; scaled with the switch gate
XMi2p gate control_b vdd vdd sg13_lv_pmos w={2*wdrv} l=0.13u
.ends vco_slice
