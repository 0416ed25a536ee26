* Thin-oxide MOS corners for the oxide read

.LIB mos_tt
.param sg13g2_lv_nmos_toxo   = 1.0000
.param sg13g2_lv_pmos_toxo   = 1.0000
.include sg13g2_moslv_parm.lib
.ENDL mos_tt

.LIB mos_ss
.param sg13g2_lv_nmos_toxo   = 1.0400
.param sg13g2_lv_pmos_toxo   = 1.0400
.include sg13g2_moslv_parm.lib
.ENDL mos_ss

.LIB mos_none
.include sg13g2_moslv_parm.lib
.ENDL mos_none
