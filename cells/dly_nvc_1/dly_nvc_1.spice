* dly_nvc_1: n-voltage-controlled cascaded inverter pair
* each pull-down runs through an NMOS at VSS whose gate is VN, which starves both edges of X
.subckt dly_nvc_1 A X VN VDD VSS
xp1 mid A VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
xn1 mid A n1 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
xc1 n1 VN VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
xp2 X mid VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
xn2 X mid n2 VSS sg13_lv_nmos w=0.47u l=0.13u ng=1 m=1
xc2 n2 VN VSS VSS sg13_lv_nmos w=0.47u l=0.13u ng=1 m=1
.ends dly_nvc_1
