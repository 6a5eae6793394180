* wincmp: tuning-voltage window comparator
.subckt wincmp vtune vlo vhi ibias win_lo win_hi vdd vss

* bias
XMbias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ; 50 uA diode
XMtailh tailh ibias vss vss sg13_lv_nmos w=2u l=1u ; 25 uA tail, high comparator
XMpref pbias ibias vss vss sg13_lv_nmos w=2u l=1u ; 25 uA into the PMOS diode
XMpdio pbias pbias vdd vdd sg13_lv_pmos w=6u l=1u
XMtaill taill pbias vdd vdd sg13_lv_pmos w=6u l=1u ; 25 uA tail, low comparator

* high comparator, NMOS pair for 0.85 V
XMh1 ha vtune tailh vss sg13_lv_nmos w=4u l=0.4u ; wide for headroom at 0.85 V, 1.6 um2 for offset
XMh2 hb vhi tailh vss sg13_lv_nmos w=4u l=0.4u
XMh3 ha ha vdd vdd sg13_lv_pmos w=4u l=0.5u ; wide, low Vsg keeps the pair saturated
XMh4 ha hb vdd vdd sg13_lv_pmos w=6u l=0.5u ; 1.5 times the diode sets the hysteresis
XMh5 hb ha vdd vdd sg13_lv_pmos w=6u l=0.5u ; 1.5 times the diode sets the hysteresis
XMh6 hb hb vdd vdd sg13_lv_pmos w=4u l=0.5u
XMh8 hc ha vdd vdd sg13_lv_pmos w=4u l=0.5u
XMh9 ho hb vdd vdd sg13_lv_pmos w=4u l=0.5u
XMh10 hc hc vss vss sg13_lv_nmos w=0.5u l=0.5u
XMh11 ho hc vss vss sg13_lv_nmos w=0.5u l=0.5u
XGhi win_hi ho vdd vss sg13g2_inv_1
Cwhi win_hi vss 5f ; wire to logic, est. 50 um

* low comparator, PMOS pair for 0.35 V
XMl1 la vtune taill vdd sg13_lv_pmos w=3u l=0.5u ; 1.5 um2 for offset, about 15 fF on vtune
XMl2 lb vlo taill vdd sg13_lv_pmos w=3u l=0.5u
XMl3 la la vss vss sg13_lv_nmos w=0.5u l=0.5u
XMl4 la lb vss vss sg13_lv_nmos w=0.625u l=0.5u ; 1.25 times the diode sets the hysteresis
XMl5 lb la vss vss sg13_lv_nmos w=0.625u l=0.5u ; 1.25 times the diode sets the hysteresis
XMl6 lb lb vss vss sg13_lv_nmos w=0.5u l=0.5u
XMl8 lc lb vss vss sg13_lv_nmos w=0.5u l=0.5u
XMl9 lo la vss vss sg13_lv_nmos w=0.5u l=0.5u
XMl10 lc lc vdd vdd sg13_lv_pmos w=1u l=0.5u
XMl11 lo lc vdd vdd sg13_lv_pmos w=1u l=0.5u
XGlo win_lo lo vdd vss sg13g2_inv_1
Cwlo win_lo vss 5f ; wire to logic, est. 50 um

.ends wincmp
