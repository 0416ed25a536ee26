* Self-calibrated rectifier core

* Offset unit: offset generator, offset calibrator and dummy load
* The unit holds gate below ref by the compensation voltage, and follow
* carries the drain's RF swing onto the gate. ref is a DC node at the mean
* of the main device's drain, and the n-well of every device sits on it.
* The pumps return their charge into supply, a stage store, because an RC
* mean can't take the pump current without a large ripple. Only the bleed
* current flows in ref.
.subckt offset_unit ref supply pump gate follow vss gp=6u gw=4u gng=2 cg=6.3u
* generator, two stages into a stored tune node
Xgp1 x1 pump cap_cmim w={gp} l={gp}         $ pump, sized by the charge that the gate store needs
Xgd1 supply supply x1 ref sg13_lv_pmos w={gw} l=0.13u ng={gng}  $ low drop at 0.3 uA
Xgd2 x1 x1 y1 ref sg13_lv_pmos w={gw} l=0.13u ng={gng}
Xgs1 supply y1 cap_cmim w=5u l=5u             $ 38 fF stage store
Xgp2 x2 pump cap_cmim w={gp} l={gp}
Xgd3 y1 y1 x2 ref sg13_lv_pmos w={gw} l=0.13u ng={gng}
Xgd4 x2 x2 tune ref sg13_lv_pmos w={gw} l=0.13u ng={gng}
Xgs2 supply tune cap_cmim w=3.6u l=3.6u       $ 20 fF, holds tune still while the gate swings

* tune bleed
* A diode of the main device's length is used in place of a resistor,
* because a megohm of rhigh adds about 80 fF and settles in 0.5 us. It also
* holds tune near the main device's threshold at every corner.
Xtb tune tune ref ref sg13_lv_pmos w=6u l=0.13u     $ 0.25 V at 0.2 uA, fast enough to settle in 0.3 us

* calibrator, two stages, driving the dummy load gates only
Xcp1 z1 pump cap_cmim w=3u l=3u            $ 14 fF pump, a small replica of the generator
Xcd1 supply supply z1 ref sg13_lv_pmos w=1u l=0.13u
Xcd2 z1 z1 w1 ref sg13_lv_pmos w=1u l=0.13u
Xcs1 supply w1 cap_cmim w=2.5u l=2.5u      $ 9 fF stage store, small so that cal settles fast
Xcp2 z2 pump cap_cmim w=3u l=3u
Xcd3 w1 w1 z2 ref sg13_lv_pmos w=1u l=0.13u
Xcd4 z2 z2 cal ref sg13_lv_pmos w=1u l=0.13u
Xcs2 supply cal cap_cmim w=2.5u l=2.5u

* calibrator bleed
* The bleed diode and the dummy load form a mirror, so the dummy load takes a
* fixed share of the calibrator's current, which grows faster than the
* generator's with RF amplitude. cal settles in about 30 ns at -10 dBm.
Xcb cal cal ref ref sg13_lv_pmos w=1u l=0.13u       $ mirror input

* dummy load, two series branches
Xdl1 m1 cal ref ref sg13_lv_pmos w=0.5u l=0.13u     $ main pull-back, half the bleed
Xdl2 tune cal m1 ref sg13_lv_pmos w=0.5u l=0.13u
Xdl3 m2 cal ref ref sg13_lv_pmos w=0.15u l=0.5u     $ weak branch, shapes the onset
Xdl4 tune cal m2 ref sg13_lv_pmos w=0.15u l=0.5u

* gate path
XRg tune gate vss rhigh w=0.5u l=51u b=0   $ 150 kohm, short so that its own capacitance stays small
Xcg follow gate cap_cmim w={cg} l={cg}     $ gate store, R*C of 30 ns or less

Cw1 x1 vss 1f $ wire estimate
Cw2 x2 vss 1f $ wire estimate
Cw3 tune vss 1f $ wire estimate
Cw4 gate vss 2f $ wire estimate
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
XRf node node_mean vss rhigh w=0.5u l=75u b=0   $ 220 kohm, 0.5 uW of RF loss at -10 dBm
Xcf node_mean lower cap_cmim w=6u l=6u          $ 54 fF, 15 ns with the resistor

* offsets, each referenced to its own device's drain
Xoc node_mean lower rf gate_clamp node vss offset_unit gp=9u gw=8u gng=4 cg=10u  $ 150 fF gate store, the gate follows 80 % of the node swing
Xor upper upper rf gate_rect upper vss offset_unit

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
