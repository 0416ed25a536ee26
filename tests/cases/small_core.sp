* Two-stage replica core with an extra inner net, for the netlist walk
* Stage 2 is listed first, so the walk must chain the stages from vss.

.subckt rectifier_stage rf lower upper node gate_rect bias_clamp vss
Xcc node rf cap_cmim w=10u l=10u
Xmc node gate_clamp lower upper sg13_lv_pmos w=6u l=0.13u ng=3
Xmr upper gate_rect node upper sg13_lv_pmos w=6u l=0.13u ng=3
Xcs upper vss cap_cmim w=20u l=20u
Xcg node gate_clamp cap_cmim w=10u l=10u
Xrg bias_clamp gate_clamp vss rhigh w=0.5u l=100u b=0
Xrt node tap vss rhigh w=0.5u l=50u b=0
Cw1 tap vss 1f
.ends rectifier_stage

.subckt rect_replica upper gate vbn return vss
Xrep gate gate upper upper sg13_lv_pmos w=0.15u l=0.75u
Xsink gate vbn return vss sg13_lv_nmos w=0.5u l=2u
Cw1 gate vss 2f
.ends rect_replica

.subckt clamp_replica node lower upper bias vbn return vss
Xrm node mean vss rhigh w=0.5u l=400u b=0
Xcm mean lower cap_cmim w=8u l=8u
Xrep bias bias mean upper sg13_lv_pmos w=0.15u l=0.75u
Xsink bias vbn return vss sg13_lv_nmos w=0.5u l=2u
.ends clamp_replica

.subckt offset_bias rf vneg vbn vss
Xgp gen rf cap_cmim w=5u l=5u
Xga vneg vneg gen vss sg13_lv_pmos w=1u l=0.13u
Xgb gen vss vss vss sg13_lv_pmos w=1u l=0.13u
Xgs vneg vss cap_cmim w=12u l=12u
Xcp cal rf cap_cmim w=2.6u l=2.6u
Xca cal cal vss vbn sg13_lv_pmos w=1u l=0.13u
Xcb vbn vbn cal vbn sg13_lv_pmos w=1u l=0.13u
Xmi vbn vbn vss vss sg13_lv_nmos w=2u l=2u
Xdl vss vbn vneg vss sg13_lv_nmos w=0.15u l=10u
.ends offset_bias

.subckt rectifier_core rf rail vss
Xs2 rf b1 rail node_2 gate_rect_2 bias_clamp_2 vss rectifier_stage
Xs1 rf vss b1 node_1 vneg vneg vss rectifier_stage
Xr2 rail gate_rect_2 vbn vss vss rect_replica
Xc2 node_2 b1 rail bias_clamp_2 vbn vss vss clamp_replica
Xbias rf vneg vbn vss offset_bias
Cw1 rf vss 10f
.ends rectifier_core
