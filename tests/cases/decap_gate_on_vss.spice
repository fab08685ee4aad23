* an NMOS with its gate on VSS, which holds no charge between the rails
.subckt decap_gate_on_vss VDD VSS
XP VDD VSS VDD VDD sg13_lv_pmos w=1u l=1u pre_layout=0
XN VSS VSS VSS VSS sg13_lv_nmos w=0.42u l=1u pre_layout=0
.ends decap_gate_on_vss
