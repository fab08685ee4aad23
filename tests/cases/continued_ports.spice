* a netlist whose port list goes on over a continuation line
.SUBCKT dly_inv2_1 A X
+ VDD VSS
xn1 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS dly_inv2_1
