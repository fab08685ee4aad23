* the first dly_inv2_1, whose rise and fall differ by about 30 %, so that a swapped edge shows
.subckt dly_inv2_1 A X VDD VSS
xn1 mid A VSS VSS sg13_lv_nmos w=0.30u l=0.39u ng=1 m=1
xp1 mid A VDD VDD sg13_lv_pmos w=0.70u l=0.39u ng=1 m=1
xn2 X mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xp2 X mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends dly_inv2_1
