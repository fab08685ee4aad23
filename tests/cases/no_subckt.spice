* a netlist that holds another cell, not dly_inv2_1
.subckt dly_inv2_2 A X VDD VSS
xn1 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends dly_inv2_2
