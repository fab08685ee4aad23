* dly_inv2_1: cascaded inverter pair
* a minimum-length input stage keeps the switching point at half VDD at tt and ss;
* the long-channel output stage sets the delay and drives X
.subckt dly_inv2_1 A X VDD VSS
xn1 mid A VSS VSS sg13_lv_nmos w=0.21u l=0.13u ng=1 m=1
xp1 mid A VDD VDD sg13_lv_pmos w=0.49u l=0.13u ng=1 m=1
xn2 X mid VSS VSS sg13_lv_nmos w=0.77u l=0.26u ng=2 m=1
xp2 X mid VDD VDD sg13_lv_pmos w=2.48u l=0.26u ng=2 m=1
.ends dly_inv2_1
