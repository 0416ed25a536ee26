* Written for the extracted-core tests: small_core.sp flattened by hand,
* with its inner nets named as Magic's extraction names them (xs1/node
* becomes xs1_node), as a drawn core's netlist holds them

.subckt rectifier_core rf rail vss
Xp_1 xs1_xu_pumped rf cap_cmim w=4u l=4u
Xd1_1 vss vss xs1_xu_pumped xs1_mid sg13_lv_pmos w=1u l=0.13u
Xd2_1 xs1_xu_pumped xs1_xu_pumped xs1_xu_store xs1_mid sg13_lv_pmos w=1u l=0.13u
Xs_1 vss xs1_xu_store cap_cmim w=3u l=3u
Xd3_1 xs1_xu_store xs1_xu_store xs1_xu_tune xs1_mid sg13_lv_pmos w=1u l=0.13u
Xb_1 xs1_xu_tune xs1_xu_tune xs1_mid xs1_mid sg13_lv_pmos w=1u l=0.13u
Xc_1 xs1_xu_cal xs1_xu_cal xs1_mid xs1_mid sg13_lv_pmos w=1u l=0.13u
Xcs_1 vss xs1_xu_cal cap_cmim w=2u l=2u
XR_1 xs1_xu_tune xs1_gate_c vss rhigh w=0.5u l=50u b=0
Xcg_1 xs1_node xs1_gate_c cap_cmim w=5u l=5u
Xcc_1 xs1_node rf cap_cmim w=10u l=10u
Xmc_1 xs1_node xs1_gate_c vss b1 sg13_lv_pmos w=6u l=0.13u
Xmr_1 b1 b1 xs1_node b1 sg13_lv_pmos w=6u l=0.13u
Xra_1 xs1_node xs1_mid vss rhigh w=0.5u l=50u b=0
Xrb_1 xs1_mid vss vss rhigh w=0.5u l=50u b=0
Cw1_1 xs1_node vss 3.1e-15
Xp_2 xs2_xu_pumped rf cap_cmim w=4u l=4u
Xd1_2 b1 b1 xs2_xu_pumped xs2_mid sg13_lv_pmos w=1u l=0.13u
Xd2_2 xs2_xu_pumped xs2_xu_pumped xs2_xu_store xs2_mid sg13_lv_pmos w=1u l=0.13u
Xs_2 b1 xs2_xu_store cap_cmim w=3u l=3u
Xd3_2 xs2_xu_store xs2_xu_store xs2_xu_tune xs2_mid sg13_lv_pmos w=1u l=0.13u
Xb_2 xs2_xu_tune xs2_xu_tune xs2_mid xs2_mid sg13_lv_pmos w=1u l=0.13u
Xc_2 xs2_xu_cal xs2_xu_cal xs2_mid xs2_mid sg13_lv_pmos w=1u l=0.13u
Xcs_2 b1 xs2_xu_cal cap_cmim w=2u l=2u
XR_2 xs2_xu_tune xs2_gate_c vss rhigh w=0.5u l=50u b=0
Xcg_2 xs2_node xs2_gate_c cap_cmim w=5u l=5u
Xcc_2 xs2_node rf cap_cmim w=10u l=10u
Xmc_2 xs2_node xs2_gate_c b1 rail sg13_lv_pmos w=6u l=0.13u
Xmr_2 rail rail xs2_node rail sg13_lv_pmos w=6u l=0.13u
Xra_2 xs2_node xs2_mid vss rhigh w=0.5u l=50u b=0
Xrb_2 xs2_mid b1 vss rhigh w=0.5u l=50u b=0
Cw2_2 xs2_node vss 3.1e-15
Cw9 rf vss 10e-15
.ends rectifier_core
