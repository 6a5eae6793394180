* lpf: loop filter with loop and precharge switches
.subckt lpf cp_out vtune vmid loop_en vdd vss

* filter
XR1 vtune zero vss rppd w=2u l=16.85u ; 2.2 kohm, centres the bandwidth between ss and ff (model bench); 2 um wide for noise
XC1 zero vss cap_cmim w=50u l=51.67u m=16 ; 62 pF
XC2 vtune vss cap_cmim w=28.3u l=28.3u ; 1.2 pF

* switch drive
XMi1 loop_en_b loop_en vss vss sg13_lv_nmos w=4u l=0.13u ; drives the 80 um loop PMOS within a few 100 ps
XMi2 loop_en_b loop_en vdd vdd sg13_lv_pmos w=8u l=0.13u

* loop switch, closed while loop_en is high
XMln cp_out loop_en vtune vss sg13_lv_nmos w=40u l=0.13u ng=10 ; under 170 ohm from 0.3 to 0.9 V at ss_125C, 740 ohm at 0.6 V at ss_m40C
XMlp cp_out loop_en_b vtune vdd sg13_lv_pmos w=80u l=0.13u ng=20 ; carries the upper half of the range

* precharge of both capacitors, closed while loop_en is low
XMpn vtune loop_en_b vmid vss sg13_lv_nmos w=6u l=0.13u ng=2 ; C2 only, small for little charge on vtune at the edge
XMpp vtune loop_en vmid vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMzn zero loop_en_b vmid vss sg13_lv_nmos w=48u l=0.13u ng=12 ; C1 directly, 86 ohm at tt and 600 ohm at ss_m40C
XMzp zero loop_en vmid vdd sg13_lv_pmos w=96u l=0.13u ng=24
XMcn cp_out loop_en_b vmid vss sg13_lv_nmos w=1u l=0.13u ; holds cp_out while the loop is open
XMcp cp_out loop_en vmid vdd sg13_lv_pmos w=2u l=0.13u
.ends lpf
