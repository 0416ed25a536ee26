* Written for the extracted-core tests: small_core.sp flattened by hand,
* with its inner nets named as Magic's extraction names them (xs1/gate_clamp
* becomes xs1_gate_clamp) and its devices named as the extraction numbers them

.subckt rectifier_core rf rail vss
Xcc_1 node_1 rf cap_cmim w=10u l=10u
Xmc_1 node_1 xs1_gate_clamp vss b1 sg13_lv_pmos w=6u l=0.13u ng=3
Xmr_1 b1 vneg node_1 b1 sg13_lv_pmos w=6u l=0.13u ng=3
Xcs_1 b1 vss cap_cmim w=20u l=20u
Xcg_1 node_1 xs1_gate_clamp cap_cmim w=10u l=10u
Xrg_1 vneg xs1_gate_clamp vss rhigh w=0.5u l=100u b=0
Xrt_1 node_1 xs1_tap vss rhigh w=0.5u l=50u b=0
C0 xs1_tap vss 1.2e-15
Xcc_2 node_2 rf cap_cmim w=10u l=10u
Xmc_2 node_2 xs2_gate_clamp b1 rail sg13_lv_pmos w=6u l=0.13u ng=3
Xmr_2 rail gate_rect_2 node_2 rail sg13_lv_pmos w=6u l=0.13u ng=3
Xcs_2 rail vss cap_cmim w=20u l=20u
Xcg_2 node_2 xs2_gate_clamp cap_cmim w=10u l=10u
Xrg_2 bias_clamp_2 xs2_gate_clamp vss rhigh w=0.5u l=100u b=0
Xrt_2 node_2 xs2_tap vss rhigh w=0.5u l=50u b=0
C1 xs2_tap vss 0.9e-15
Xrep_3 gate_rect_2 gate_rect_2 rail rail sg13_lv_pmos w=0.15u l=0.75u
Xsink_4 gate_rect_2 vbn vss vss sg13_lv_nmos w=0.5u l=2u
C2 gate_rect_2 vss 2.3e-15
Xrm_5 node_2 xc2_mean vss rhigh w=0.5u l=400u b=0
Xcm_5 xc2_mean b1 cap_cmim w=8u l=8u
Xrep_6 bias_clamp_2 bias_clamp_2 xc2_mean rail sg13_lv_pmos w=0.15u l=0.75u
Xsink_7 bias_clamp_2 vbn vss vss sg13_lv_nmos w=0.5u l=2u
Xgp_8 xbias_gen rf cap_cmim w=5u l=5u
Xga_8 vneg vneg xbias_gen vss sg13_lv_pmos w=1u l=0.13u
Xgb_8 xbias_gen vss vss vss sg13_lv_pmos w=1u l=0.13u
Xgs_8 vneg vss cap_cmim w=12u l=12u
Xcp_9 xbias_cal rf cap_cmim w=2.6u l=2.6u
Xca_9 xbias_cal xbias_cal vss vbn sg13_lv_pmos w=1u l=0.13u
Xcb_9 vbn vbn xbias_cal vbn sg13_lv_pmos w=1u l=0.13u
Xmi_9 vbn vbn vss vss sg13_lv_nmos w=2u l=2u
Xdl_9 vss vbn vneg vss sg13_lv_nmos w=0.15u l=10u
C3 rf vss 10e-15
.ends rectifier_core
