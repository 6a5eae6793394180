* embrix_pll: the leaf cells connected, with estimated wires between blocks
.subckt embrix_pll ref_in clk_out_p clk_out_n clk_logic div128 fll_active fll_far win_lo win_hi
+ code5 code4 code3 code2 code1 code0 track3 track2 track1 track0 en loop_en pd_en fll_en div_hold vdd vss

* reference and bias
Xrefbuf ref_in ref_clk clk_logic vdd vss refbuf
Xbias en ibias_sspd ibias_vcobuf ibias_div2 ibias_fll ibias_outbuf ibias_wincmp vbn vmid vlo vhi vdd vss bias

* phase path
Xsspd tank_b ref_clk pd_en ibias_sspd cp_out vdd vss sspd
Xfll ref_clk div32 div_hold fll_en win_lo win_hi ibias_fll cp_out fll_active fll_far div_rst vdd vss fll
Xlpf cp_out vtune vmid loop_en vdd vss lpf
Xwincmp vtune vlo vhi ibias_wincmp win_lo win_hi vdd vss wincmp

* oscillator
Xcore tank_a tank_b vtune code5 code4 code3 code2 code1 code0 track3 track2 track1 track0 vbn vdd vss vco_core
Xcoil tank_a tank_b vss coil

* clock path
Xvcobuf tank_a tank_b ibias_vcobuf cml_p cml_n vdd vss vcobuf
Xdiv2 cml_p cml_n ibias_div2 clk_div2 vdd vss div2
Xdivtspc clk_div2 div_rst div32 div128 vdd vss divtspc
Xoutbuf cml_p cml_n ibias_outbuf clk_out_p clk_out_n vdd vss outbuf

* supply decoupling, 203 pF of thin-oxide NMOS capacitance in 0.016 mm2 (12.7 fF/um2 at 1.2 V, about 6 uA of
* gate leakage at tt); with a 1 nH bond wire the supply resonates near 350 MHz
Xdecap vss vdd vss vss sg13_lv_nmos w=10u l=10u m=160

* wires between blocks
Cwtank_a tank_a vss 8f ; wire, est. 80 um from the core to buffer and detector
Cwtank_b tank_b vss 8f
Cwref ref_clk vss 15f ; wire, est. 150 um to detector and helper
Cwcp cp_out vss 10f ; wire, est. 100 um, both pumps to the filter
Cwtune vtune vss 10f ; wire, est. 100 um to varactors and comparators
Cwdiv32 div32 vss 8f ; wire, est. 80 um to the helper
Cwcml_p cml_p vss 5f ; wire, est. 50 um to divider and output buffer
Cwcml_n cml_n vss 5f
.ends embrix_pll
