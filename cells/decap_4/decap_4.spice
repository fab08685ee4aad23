* decap_4: gate-oxide decoupling between the rails
* each gate sits on the opposite rail, so both channels are inverted
.subckt decap_4 VDD VSS
xn1 VSS VDD VSS VSS sg13_lv_nmos w=0.85u l=1.03u ng=1 m=1
xp1 VDD VSS VDD VDD sg13_lv_pmos w=1.24u l=1.03u ng=1 m=1
.ends decap_4
