* Written for the finger-joining tests: two fingers of one device, one drawn
* the other way round, a lone device, a capacitor and a continuation line
.subckt cell a b c vss
X0 a g b vss sg13_lv_pmos ad=0.3p pd=2u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_pmos ad=0.4p pd=3u as=0.1p ps=4u
+ w=2u l=0.13u pre_layout=0
X2 a g c vss sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
Cw0 a vss 1.5e-15
.ends cell
