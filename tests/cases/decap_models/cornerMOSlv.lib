* corner file of a small test card, with a different oxide factor for each device at ss

.LIB mos_tt
  .param sg13g2_lv_nmos_toxo = 1.0
  .param sg13g2_lv_pmos_toxo = 1.0
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_toxo = 1.5
  .param sg13g2_lv_pmos_toxo = 1.25
  .include sg13g2_moslv_mod.lib
.ENDL mos_ss
