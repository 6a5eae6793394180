* vcobuf: CML buffer on the tank
.subckt vcobuf tank_a tank_b ibias cml_p cml_n vdd vss

* gate bias
Xdiode ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ; reference, same length as the pair
Xrgate_a ibias gate_a vss rppd w=0.5u l=20u ; 10 kohm, high-pass corner near 300 MHz
Xrgate_b ibias gate_b vss rppd w=0.5u l=20u

* input coupling
Xcin_a tank_a gate_a cap_cmim w=4.1u l=4.1u ; 25 fF, keeps the tank load near 14 fF
Xcin_b tank_b gate_b cap_cmim w=4.1u l=4.1u

* The pair has no tail. At ss and 1.14 V a tail leaves no headroom for the
* pair, so each side mirrors the reference (16x) and the loads set the swing.
Xpair_a cml_n gate_a vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 0.93 mA at rest at tt from 50 uA, 0.89 to 0.96 mA over corners
Xpair_b cml_p gate_b vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* loads
Xrload_p vdd cml_p vss rppd w=2u l=3u ; 425 ohm
Xrload_n vdd cml_n vss rppd w=2u l=3u
Cwcml_p cml_p vss 10f ; wire to div2 and outbuf, est. 100 um
Cwcml_n cml_n vss 10f ; wire to div2 and outbuf, est. 100 um

.ends vcobuf
