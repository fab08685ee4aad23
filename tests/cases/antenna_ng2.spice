* two-finger first stage, a continuation line and m = 2, for the antenna figures
.subckt dly_inv2_1 A X VDD VSS
xn1 mid A VSS VSS sg13_lv_nmos w=0.60u l=0.26u ng=2 m=1
xp1 mid A VDD VDD sg13_lv_pmos w=1.40u
+ l=0.26u ng=2 m=1
xn2 X mid VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=2
xp2 X mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends dly_inv2_1
