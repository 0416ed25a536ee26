* Self-calibrated rectifier core

* Offset unit: offset generator, offset calibrator and dummy load
* The unit holds gate below ref by the compensation voltage, and follow
* carries the drain's RF swing onto the gate. ref must be a DC node at the
* mean of the main device's drain. No DC current flows into ref, so a plain
* RC filter can make it. The n-well of every device sits on ref.
.subckt offset_unit ref pump gate follow vss
* generator, two stages
Xgp1 x1 pump cap_cmim w=6u l=6u            $ 54 fF pump, current for the 3 Mohm bleed
Xgd1 ref ref x1 ref sg13_lv_pmos w=4u l=0.13u ng=2  $ low drop at 0.2 uA, thin oxide sees 2Vp
Xgd2 x1 x1 y1 ref sg13_lv_pmos w=4u l=0.13u ng=2
Xgs1 ref y1 cap_cmim w=5u l=5u             $ 38 fF stage store
Xgp2 x2 pump cap_cmim w=6u l=6u
Xgd3 y1 y1 x2 ref sg13_lv_pmos w=4u l=0.13u ng=2
Xgd4 x2 x2 gate ref sg13_lv_pmos w=4u l=0.13u ng=2

* calibrator, two stages, driving the dummy load gates only
Xcp1 z1 pump cap_cmim w=2u l=2u            $ 6 fF pump, light load
Xcd1 ref ref z1 ref sg13_lv_pmos w=0.5u l=0.5u
Xcd2 z1 z1 w1 ref sg13_lv_pmos w=0.5u l=0.5u
Xcs1 ref w1 cap_cmim w=5u l=5u
Xcp2 z2 pump cap_cmim w=2u l=2u
Xcd3 w1 w1 z2 ref sg13_lv_pmos w=0.5u l=0.5u
Xcd4 z2 z2 cal ref sg13_lv_pmos w=0.5u l=0.5u
Xcs2 ref cal cap_cmim w=5u l=5u

* dummy load, two series branches
* Thick-oxide devices are used here because cal reaches about 1.6 V below
* ref at 0 dBm, beyond the thin-oxide rating.
Xdl1 m1 cal ref ref sg13_hv_pmos w=2u l=1u          $ main pull-back above -10 dBm
Xdl2 gate cal m1 ref sg13_hv_pmos w=2u l=1u
Xdl3 m2 cal ref ref sg13_hv_pmos w=0.15u l=10u      $ weak branch, shapes the onset
Xdl4 gate cal m2 ref sg13_hv_pmos w=0.15u l=10u

* bleed and gate store
XRb ref gate vss rhigh w=0.5u l=920u b=0   $ 2.5 Mohm, R*C of 0.2 us with the gate
Xcg follow gate cap_cmim w=6.5u l=6.5u     $ 63 fF, four times the main gate

Cw1 x1 vss 1f $ wire estimate
Cw2 x2 vss 1f $ wire estimate
Cw3 gate vss 2f $ wire estimate
.ends offset_unit

* One Dickson stage
* The clamp device conducts from lower to node and the rectifying device from
* node to upper. Both sit in one n-well on upper. Each gate follows the mean
* of its own drain, less the offset from its unit.
.subckt rectifier_stage rf lower upper vss
Xcc node rf cap_cmim w=18u l=18u           $ 0.5 pF coupling, 7 % loss to the node's own 35 fF
Xmc node gate_clamp lower upper sg13_lv_pmos w=12u l=0.13u ng=6   $ W for 140 uA at 0 dBm
Xmr upper gate_rect node upper sg13_lv_pmos w=12u l=0.13u ng=6
Xcs upper vss cap_cmim w=30u l=30u         $ 1.4 pF store, 10 mV ripple at 24 uA

* drain mean of the clamp device
XRf node node_mean vss rhigh w=0.5u l=367u b=0  $ 1 Mohm, 0.1 uW of RF loss
Xcf node_mean lower cap_cmim w=6u l=6u          $ 54 fF, 50 ns and 1 mV ripple

* offsets, each referenced to its own device's drain
Xoc node_mean rf gate_clamp node vss offset_unit
Xor upper rf gate_rect upper vss offset_unit

Cw1 node vss 5f $ wire estimate
Cw2 upper vss 3f $ wire estimate
.ends rectifier_stage

.subckt rectifier_core rf rail vss
Xs1 rf vss b1 vss rectifier_stage
Xs2 rf b1 b2 vss rectifier_stage
Xs3 rf b2 b3 vss rectifier_stage
Xs4 rf b3 rail vss rectifier_stage
Cw1 rf vss 20f $ wire estimate, rf trunk
.ends rectifier_core
