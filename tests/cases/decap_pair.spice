* a decap of one PMOS and a two-finger NMOS
.subckt decap_pair VDD VSS
XP VDD VSS VDD VDD sg13_lv_pmos w=2u l=1u pre_layout=0
XN VSS VDD VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2 pre_layout=0
Cw0 VDD VSS 1f
Cw1 VSS VDD 0.5f
.ends decap_pair
