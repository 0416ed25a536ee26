* Rectifier stage as drawn

.subckt offset_unit ref supply pump gate follow vss gp=6u gw=4u gng=2 cg=6.3u
Xgp1 x1 pump cap_cmim w={gp} l={gp}
Xgd1 supply supply x1 ref sg13_lv_pmos w={gw} l=0.13u ng={gng}
Xgd2 x1 x1 y1 ref sg13_lv_pmos w={gw} l=0.13u ng={gng}
Xgs1 supply y1 cap_cmim w=5u l=5u
Xgp2 x2 pump cap_cmim w={gp} l={gp}
Xgd3 y1 y1 x2 ref sg13_lv_pmos w={gw} l=0.13u ng={gng}
Xgd4 x2 x2 tune ref sg13_lv_pmos w={gw} l=0.13u ng={gng}
Xgs2 supply tune cap_cmim w=3.6u l=3.6u
Xtb tune tune ref ref sg13_lv_pmos w=6u l=0.13u
Xcp1 z1 pump cap_cmim w=3u l=3u
Xcd1 supply supply z1 ref sg13_lv_pmos w=1u l=0.13u
Xcd2 z1 z1 w1 ref sg13_lv_pmos w=1u l=0.13u
Xcs1 supply w1 cap_cmim w=2.5u l=2.5u
Xcp2 z2 pump cap_cmim w=3u l=3u
Xcd3 w1 w1 z2 ref sg13_lv_pmos w=1u l=0.13u
Xcd4 z2 z2 cal ref sg13_lv_pmos w=1u l=0.13u
Xcs2 supply cal cap_cmim w=2.5u l=2.5u
Xcb cal cal ref ref sg13_lv_pmos w=1u l=0.13u
Xdl1 m1 cal ref ref sg13_lv_pmos w=0.5u l=0.13u
Xdl2 tune cal m1 ref sg13_lv_pmos w=0.5u l=0.13u
Xdl3 m2 cal ref ref sg13_lv_pmos w=0.15u l=0.5u
Xdl4 tune cal m2 ref sg13_lv_pmos w=0.15u l=0.5u
XRg tune gate vss rhigh w=0.5u l=51u b=0
Xcg follow gate cap_cmim w={cg} l={cg}
.ends offset_unit

.subckt rectifier_stage rf lower upper vss
Xcc node rf cap_cmim w=18u l=18u
Xmc node gate_clamp lower upper sg13_lv_pmos w=12u l=0.13u ng=6
Xmr upper gate_rect node upper sg13_lv_pmos w=12u l=0.13u ng=6
Xcs upper vss cap_cmim w=30u l=30u
XRf node node_mean vss rhigh w=0.5u l=75u b=0
Xcf node_mean lower cap_cmim w=6u l=6u
Xoc node_mean lower rf gate_clamp node vss offset_unit gp=9u gw=8u gng=4 cg=10u
Xor upper upper rf gate_rect upper vss offset_unit
.ends rectifier_stage
