* L-match

.subckt lmatch rf_in rf vss
Cpad rf_in vss 150f $ pad and ESD estimate
Xcoil rf_in rf coil_q20 l=20n              $ resonates the 0.2 pF at rf
Ccoil rf vss 30f $ coil end and wire estimate
Xtrim rf vss cap_cmim w=8u l=8u            $ 97 fF trim, sets the real part to 50 ohm
.ends lmatch
