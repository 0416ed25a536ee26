* Capacitor corners for the density read

.LIB cap_typ
.param cap_carea = 1.5E-15
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.include capacitors_mod.lib
.ENDL cap_wcs

.LIB cap_none
.param cap_cpara = 1.0
.ENDL cap_none
