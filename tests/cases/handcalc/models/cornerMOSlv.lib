* Toy corner file in the kit's form, with round numbers for hand arithmetic
.LIB mos_tt
  .param toy_nmos_toxo = 1.0
  .param toy_pmos_toxo = 1.25
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

* Lacks toy_pmos_toxo
.LIB mos_ss
  .param toy_nmos_toxo = 1.1
  .include sg13g2_moslv_mod.lib
.ENDL mos_ss
