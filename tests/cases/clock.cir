* clock shape case: two complementary clocks with unequal duty and edges, written to clock.raw
vp clk_p 0 pulse(0 1.2 10p 30p 50p 40p 156.25p)
vn clk_n 0 pulse(1.2 0 10p 40p 24p 50p 156.25p)
rp clk_p 0 1k
rn clk_n 0 1k

.control
tran 1p 3.2n 0 1p
write clock.raw v(clk_p) v(clk_n)
.endc
.end
