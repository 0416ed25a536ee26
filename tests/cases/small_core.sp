* Two-stage core with an extra midpoint net, for the netlist walk

.subckt offset_unit ref supply pump gate follow vss
Xp pumped pump cap_cmim w=4u l=4u
Xd1 supply supply pumped ref sg13_lv_pmos w=1u l=0.13u
Xd2 pumped pumped store ref sg13_lv_pmos w=1u l=0.13u
Xs supply store cap_cmim w=3u l=3u
Xd3 store store tune ref sg13_lv_pmos w=1u l=0.13u
Xb tune tune ref ref sg13_lv_pmos w=1u l=0.13u
Xc cal cal ref ref sg13_lv_pmos w=1u l=0.13u
Xcs supply cal cap_cmim w=2u l=2u
XR tune gate vss rhigh w=0.5u l=50u b=0
Xcg follow gate cap_cmim w=5u l=5u
.ends offset_unit

.subckt rectifier_stage rf lower upper vss
Xcc node rf cap_cmim w=10u l=10u
Xmc node gate_c lower upper sg13_lv_pmos w=6u l=0.13u
Xmr upper upper node upper sg13_lv_pmos w=6u l=0.13u
Xra node mid vss rhigh w=0.5u l=50u b=0
Xrb mid lower vss rhigh w=0.5u l=50u b=0
Xu mid lower rf gate_c node vss offset_unit
Cw1 upper vss 2f
.ends rectifier_stage

.subckt rectifier_core rf rail vss
Xs1 rf vss b1 vss rectifier_stage
Xs2 rf b1 rail vss rectifier_stage
Cw1 rf vss 10f
.ends rectifier_core
