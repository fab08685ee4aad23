* decap_8: gate-oxide decoupling between the rails
* each gate sits on the opposite rail, so both channels are inverted
.subckt decap_8 VDD VSS
xn1 VSS VDD VSS VSS sg13_lv_nmos w=1.70u l=1.285u ng=2 m=1
xp1 VDD VSS VDD VDD sg13_lv_pmos w=2.48u l=1.285u ng=2 m=1
.ends decap_8
