* tie_hi: constant 1
* the diode-connected n-device holds the p-device's gate low, so no gate sits on a rail
.subckt tie_hi HI VDD VSS
xn1 lo lo VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
xp1 HI lo VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
.ends tie_hi
