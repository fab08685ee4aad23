* tie_lo: constant 0
* the diode-connected p-device holds the n-device's gate high, so no gate sits on a rail
.subckt tie_lo LO VDD VSS
xp1 hi hi VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
xn1 LO hi VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ends tie_lo
