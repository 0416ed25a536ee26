* Rectifier core as drawn
* The next core, drawn by layout/rectifier_core.tcl: two-stage offset
* generators with small pumps and a single bleed diode. Its LVS schematic.

.subckt offset_unit ref supply pump gate follow vss gp=5u gw=2u cg=6.3u bw=0.5u dw=1u
* generator, two stages into a stored tune node
* The bleed needs only tens of nA, so small pumps and diodes do; two stages
* give about twice the open-circuit offset of one stage.
Xgp1 x1 pump cap_cmim w={gp} l={gp}       $ 38 fF pump, small for little capacitance at rf
Xgd1 supply supply x1 ref sg13_lv_pmos w={gw} l=0.13u   $ small, for a few fF on the pumped node
Xgd2 x1 x1 y1 ref sg13_lv_pmos w={gw} l=0.13u
Xgs1 supply y1 cap_cmim w=4u l=4u          $ 25 fF stage store
Xgp2 x2 pump cap_cmim w={gp} l={gp}
Xgd3 y1 y1 x2 ref sg13_lv_pmos w={gw} l=0.13u
Xgd4 x2 x2 tune ref sg13_lv_pmos w={gw} l=0.13u
Xgs2 supply tune cap_cmim w=3.6u l=3.6u    $ 20 fF, holds tune still while the gate swings

* tune bleed
* One diode of the main device's length sets the offset near its own
* gate-source voltage, so it tracks the main device's threshold over
* corners. A single diode at tens of nA settles tune and the gate store in
* about 0.25 us; two in series held a higher offset on a few nA and never
* settled.
Xtb tune tune ref ref sg13_lv_pmos w={bw} l=0.13u   $ narrow for about 0.3 V at -10 dBm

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
Xoc node_mean lower rf gate_clamp node vss offset_unit cg=10u  $ 150 fF gate store, the gate follows 80 % of the node swing
Xor upper upper rf gate_rect upper vss offset_unit

.ends rectifier_stage

.subckt rectifier_core rf rail vss
Xs1 rf vss b1 vss rectifier_stage
Xs2 rf b1 b2 vss rectifier_stage
Xs3 rf b2 b3 vss rectifier_stage
Xs4 rf b3 rail vss rectifier_stage
.ends rectifier_core
