* Two-level hierarchy for the netlist walk

.subckt unit ref gate vss
Xa gate gate ref ref sg13_lv_pmos w=1u l=0.13u  $ a diode
Xb inner ref gate
+ vss sg13_hv_nmos w=1u l=1u
Xc ref inner cap_cmim w=5u l=5u
.ends unit

.subckt stage lower upper vss
Xmc node gate_c lower upper sg13_lv_pmos w=12u l=0.13u ng=6
Xu node_mean gate_c vss unit
.ends stage

.subckt chain rf rail vss
Xs1 rf b1 vss stage
Xs2 b1 rail 0 stage
.ends chain
