* Thin-oxide PSP cards for the oxide read, cut down to the lines it needs

.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'                                           epsroxo       =  3.9
+ toxovdo       =  2e-09

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ toxo          =  '1.9704e-09*sg13g2_lv_pmos_toxo'                                           epsroxo       =  3.9
+ toxovdo       =  2e-09
