* coil: pi model of the 1.0 nH tank coil, Q 10 at 6.4 GHz
.subckt coil tank_a tank_b vss
Ls tank_a mid 1.0n ; sets 618 fF of tank at 6.4 GHz
Rs mid tank_b 3.8 ; series loss, with the substrate branches Q 10.0 at 6.4 GHz
Cox1 tank_a sub1 18f ; oxide to substrate, half the winding
Rsub1 sub1 vss 400 ; substrate loss
Cox2 tank_b sub2 18f
Rsub2 sub2 vss 400
.ends coil
