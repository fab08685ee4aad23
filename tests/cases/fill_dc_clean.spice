* fill_1 and fill_2 as extracted by Magic, with a commented-out device and a continued card
.subckt fill_1 VDD VSS
Cw0 VDD VSS 5.72e-17
Cw1 VDD net_0_16_1_23 5.646e-17
* X9 VSS VDD VSS VSS sg13_lv_nmos w=0.42u l=1u
Cw2 VSS net_0_16_1_23
+ 1.1886e-16 ; from the pSD over the substrate tie
Rfloat0 net_0_16_1_23 0 1e15
.ends fill_1
.subckt fill_2 VDD VSS
Cw0 VDD VSS 7.862e-17
Cw1 VDD net_0_2_1_23 1.1365e-16
Cw2 VSS net_0_2_1_23 1.6147e-16
Rfloat0 net_0_2_1_23 0 1e15
.ends fill_2
