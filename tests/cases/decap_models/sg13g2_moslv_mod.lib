* devices of a small test card

.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 rfmode=0 pre_layout=1
.include sg13g2_moslv_parm.lib
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w=w l=l nf='ng' mult='m'
.ends

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 rfmode=0 pre_layout=1
.include sg13g2_moslv_parm.lib
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp w=w l=l nf='ng' mult='m'
.ends
