* dly_m2_1: m-transistor cascaded inverters, m = 2
* each inverter has two n-devices and two p-devices in series, their gates tied
.subckt dly_m2_1 A X VDD VSS
xp1a mid A p1 VDD sg13_lv_pmos w=0.59u l=0.13u ng=1 m=1
xp1b p1 A VDD VDD sg13_lv_pmos w=0.59u l=0.13u ng=1 m=1
xn1a mid A n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
xn1b n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
xp2a X mid p2 VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
xp2b p2 mid VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
xn2a X mid n2 VSS sg13_lv_nmos w=0.61u l=0.13u ng=1 m=1
xn2b n2 mid VSS VSS sg13_lv_nmos w=0.61u l=0.13u ng=1 m=1
.ends dly_m2_1
