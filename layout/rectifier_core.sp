* Rectifier core as drawn

* Offset unit: offset generator, offset calibrator and dummy load
* The unit holds gate below ref by the compensation voltage, and follow
* carries the drain's RF swing onto the gate. ref is a DC node at the mean
* of the main device's drain, and the n-well of every device sits on it.
* The pumps return their charge into supply, a stage store, because an RC
* mean can't take the pump current without a large ripple. Only the bleed
* current flows in ref.
.subckt offset_unit ref supply pump gate follow vss gp=8u gw=4u gng=2 cg=6.3u bw=1u dw=1u
* generator, one stage into a stored tune node
Xgp1 x1 pump cap_cmim w={gp} l={gp}       $ pump, sets the offset that the bleed can hold
Xgd1 supply supply x1 ref sg13_lv_pmos w={gw} l=0.13u ng={gng}  $ wide for a low drop at -16 dBm
Xgd2 x1 x1 tune ref sg13_lv_pmos w={gw} l=0.13u ng={gng}
Xgs1 supply tune cap_cmim w=3.6u l=3.6u    $ 20 fF, holds tune still while the gate swings

* tune bleed
* Two diodes of the main device's length set the offset at twice their own
* gate-source voltage, so it tracks the main device's threshold over corners.
Xtb tune tune tb ref sg13_lv_pmos w={bw} l=0.13u   $ narrow for 0.3 to 0.35 V at -10 dBm
Xtb2 tb tb ref ref sg13_lv_pmos w={bw} l=0.13u

* calibrator, one stage
Xcp1 z1 pump cap_cmim w=3u l=3u            $ 14 fF pump, a small replica of the generator
Xcd1 supply supply z1 ref sg13_lv_pmos w=1u l=0.13u
Xcd2 z1 z1 cal ref sg13_lv_pmos w=1u l=0.13u
Xcs1 supply cal cap_cmim w=2.5u l=2.5u     $ 9 fF stage store, small so that cal settles fast

* calibrator bleed and dummy load, a mirror
* The calibrator's current grows faster than the generator's with RF
* amplitude, so the mirrored pull-back lowers the offset at high power.
Xcb cal cal ref ref sg13_lv_pmos w=1u l=0.13u      $ mirror input
Xdl tune cal ref ref sg13_lv_pmos w={dw} l=0.26u   $ L twice the input's for about half its current

* gate path
XRg tune gate vss rhigh w=0.5u l=51u b=0   $ 150 kohm, short so that its own capacitance stays small
Xcg follow gate cap_cmim w={cg} l={cg}     $ gate store, R*C of 30 ns or less

.ends offset_unit

* One Dickson stage
* The clamp device conducts from lower to node and the rectifying device from
* node to upper. Both n-wells sit on upper. Each gate follows the mean of its
* own drain, less the offset from its unit.
.subckt rectifier_stage rf lower upper vss
Xcc node rf cap_cmim w=18u l=18u           $ 0.5 pF coupling, about 10 % loss to the node's own capacitance
Xmc node gate_clamp lower upper sg13_lv_pmos w=12u l=0.13u ng=6   $ W for 140 uA at 0 dBm
Xmr upper gate_rect node upper sg13_lv_pmos w=12u l=0.13u ng=6
Xcs upper vss cap_cmim w=30u l=30u         $ 1.4 pF store, 10 mV ripple at 24 uA

* drain mean of the clamp device
XRf node node_mean vss rhigh w=0.5u l=75u b=0   $ 220 kohm, 0.5 uW of RF loss at -10 dBm
Xcf node_mean lower cap_cmim w=6u l=6u          $ 54 fF, 15 ns with the resistor

* offsets, each referenced to its own device's drain
Xoc node_mean lower rf gate_clamp node vss offset_unit gp=9u gw=8u gng=4 cg=10u  $ 150 fF gate store, the gate follows 80 % of the node swing
Xor upper upper rf gate_rect upper vss offset_unit gp=10u gw=8u gng=4           $ larger pump and diodes, the rectifying offset ran short at -16 dBm

.ends rectifier_stage

.subckt rectifier_core rf rail vss
Xs1 rf vss b1 vss rectifier_stage
Xs2 rf b1 b2 vss rectifier_stage
Xs3 rf b2 b3 vss rectifier_stage
Xs4 rf b3 rail vss rectifier_stage
.ends rectifier_core
