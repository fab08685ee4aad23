* dly_npvc_st_1: np-voltage-controlled inverter pair, a Schmitt trigger and an output inverter
* each inverter of the pair pulls down through an NMOS at VSS gated by VN and pulls up through
* a PMOS at VDD gated by VP; trig, the pair's output, is the trigger's input, and the trigger
* (xs*) inverts, so the output inverter (xon, xop) is added to make X = A
.subckt dly_npvc_st_1 A X VN VP VDD VSS
xpc1 t1 VP VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
xp1 mid A t1 VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
xn1 mid A u1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
xnc1 u1 VN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
xpc2 t2 VP VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
xp2 trig mid t2 VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
xn2 trig mid u2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
xnc2 u2 VN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
xsp1 sxp trig VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
xsp2 sto trig sxp VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
xsp3 sxp sto VSS VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
xsn1 sxn trig VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
xsn2 sto trig sxn VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
xsn3 sxn sto VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
xon X sto VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
xop X sto VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ends dly_npvc_st_1
