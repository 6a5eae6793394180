* vcobuf: CML buffer on the tank
.subckt vcobuf tank_a tank_b ibias cml_p cml_n vdd vss

* tail mirror
Xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ; 50 uA reference, long for matching
Xtail tail ibias vss vss sg13_lv_nmos w=2u l=0.5u m=50 ; 2.5 mA

* gate bias
Xrtop vdd gate_bias vss rppd w=0.5u l=19u ; 10 kohm
Xrbottom gate_bias vss vss rppd w=0.5u l=77u ; 40 kohm, holds the tail out of triode at ss
Xrgate_a gate_bias gate_a vss rppd w=0.5u l=20u ; 10 kohm, high-pass corner near 500 MHz
Xrgate_b gate_bias gate_b vss rppd w=0.5u l=20u

* input coupling
Xcin_a tank_a gate_a cap_cmim w=4.5u l=4.5u ; 30 fF, tank load under 15 fF
Xcin_b tank_b gate_b cap_cmim w=4.5u l=4.5u

* switching pair
Xpair_a cml_n gate_a tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 0.15 V overdrive at 1.25 mA
Xpair_b cml_p gate_b tail vss sg13_lv_nmos w=16u l=0.13u ng=8

* loads
Xrload_p vdd cml_p vss rppd w=2u l=1.1u ; 180 ohm
Xrload_n vdd cml_n vss rppd w=2u l=1.1u
Cwcml_p cml_p vss 10f ; wire to div2 and outbuf, est. 100 um
Cwcml_n cml_n vss 10f ; wire to div2 and outbuf, est. 100 um

.ends vcobuf
