* a PMOS whose bulk is on VSS
.subckt decap_pmos_bulk_on_vss VDD VSS
XP VDD VSS VDD VSS sg13_lv_pmos w=1u l=1u pre_layout=0
.ends decap_pmos_bulk_on_vss
