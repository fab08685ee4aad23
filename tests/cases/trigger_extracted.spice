* dly_npvc_st_1 in the extractor's form: devices renumbered, some with drain and source swapped, wiring capacitors
.subckt dly_npvc_st_1 A X VN VP VDD VSS
X0 VDD sto sxn VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 mid A t1 VDD sg13_lv_pmos ad=0.187p pd=1.78u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X2 X sto VSS VSS sg13_lv_nmos ad=0.187p pd=1.78u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X3 sxp trig sto VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X4 u1 VN VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X5 sxn trig VSS VSS sg13_lv_nmos ad=0.1224p pd=1.4u as=0.1224p ps=1.4u w=0.36u l=0.13u pre_layout=0
X6 t2 VP VDD VDD sg13_lv_pmos ad=0.187p pd=1.78u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X7 sxp sto VSS VDD sg13_lv_pmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X8 u2 mid trig VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X9 X sto VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X10 VDD trig sxp VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X11 u2 VN VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X12 mid A u1 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X13 sto trig sxn VSS sg13_lv_nmos ad=0.1224p pd=1.4u as=0.1224p ps=1.4u w=0.36u l=0.13u pre_layout=0
X14 t1 VP VDD VDD sg13_lv_pmos ad=0.187p pd=1.78u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X15 trig mid t2 VDD sg13_lv_pmos ad=0.187p pd=1.78u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
Cw0 A VDD 1.05e-16
Cw1 A VSS 9.9e-17
Cw2 A mid 6.3e-17
Cw3 VDD VSS 2.43e-16
Cw4 VDD trig 7.2e-17
Cw5 VN VSS 8.7e-16
Cw6 VP VDD 8.1e-16
Cw7 VSS trig 6.6e-17
Cw8 mid trig 5.1e-17
Cw9 sto trig 4.4e-17
Cw10 sto X 5.96e-17
Cw11 sxn VSS 7e-18
Cw12 sxp VDD 6.1e-18
Cw13 sto VDD 3.9e-17
.ends dly_npvc_st_1
