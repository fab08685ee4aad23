* dly_cs_1: current-starved cascaded inverters
* each pull-down runs through a control NMOS at the output gated by VN, and each pull-up
* through an added PMOS at VDD gated by s1, the node under the first control NMOS
.subckt dly_cs_1 A X VN VDD VSS
xpc1 t1 s1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
xp1  mid A t1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
xnc1 mid VN s1 VSS sg13_lv_nmos w=0.325u l=0.13u ng=1 m=1
xn1  s1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
xpc2 t2 s1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=2 m=1
xp2  X mid t2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xnc2 X VN s2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xn2  s2 mid VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends dly_cs_1
