* refbuf: reference squarer and divide-by-2
.subckt refbuf ref_in ref_clk clk_logic vdd vss

* input coupling and self-biased first stage
XCin ref_in in cap_cmim w=26u l=26u ; 1 pF, restores its DC level with Rfb in about 50 ns
XRfb in sq1 vss rppd w=0.5u l=100u ; 50 kohm, holds the input at the inverter trip point
XMn1 sq1 in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; gain for a 0.4 Vpp sine
XMp1 sq1 in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; same P/N ratio as stage 2 so both trip points track

* squaring and drive
XMn2 sq2 sq1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; copy of stage 1 keeps duty at 50 %
XMp2 sq2 sq1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; P/N of 2 for equal edges, kept in every stage
XMn3 sq3 sq2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; fanout about 2 a stage from here on
XMp3 sq3 sq2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMn4 sq4 sq3 vss vss sg13_lv_nmos w=10u l=0.13u ng=5
XMp4 sq4 sq3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
XMn5 sq5 sq4 vss vss sg13_lv_nmos w=18u l=0.13u ng=9
XMp5 sq5 sq4 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18
XMn6 ref_clk sq5 vss vss sg13_lv_nmos w=30u l=0.13u ng=15 ; 40 fF plus wire under 30 ps at ss
XMp6 ref_clk sq5 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=30
Cwclk ref_clk vss 10f ; wire to sspd and fll, est. 100 um

* TSPC divide-by-2 with the inverted output fed back to D
XMd1 d1 div vdd vdd sg13_lv_pmos w=1u l=0.13u ; near minimum, 200 MHz leaves ample margin
XMd2 x ref_clk d1 vdd sg13_lv_pmos w=1u l=0.13u ; stacked PMOS, so twice the NMOS width
XMd3 x div vss vss sg13_lv_nmos w=0.5u l=0.13u
XMd4 y ref_clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMd5 y x d5 vss sg13_lv_nmos w=1u l=0.13u
XMd6 d5 ref_clk vss vss sg13_lv_nmos w=1u l=0.13u
XMd7 div y vdd vdd sg13_lv_pmos w=1u l=0.13u
XMd8 div ref_clk d8 vss sg13_lv_nmos w=1u l=0.13u
XMd9 d8 y vss vss sg13_lv_nmos w=1u l=0.13u

* logic clock buffer
XMnl clk_logic div vss vss sg13_lv_nmos w=1u l=0.13u ; 20 fF at 100 MHz
XMpl clk_logic div vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends refbuf
