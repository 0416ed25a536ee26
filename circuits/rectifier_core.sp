* Self-calibrated rectifier core

* One Dickson stage
* The clamp device conducts from lower to node and the rectifying device from
* node to upper. Both sit in one n-well on upper. gate_rect is a DC node,
* and gate_clamp follows the node's swing through xcg around the DC level of
* bias_clamp.
.subckt rectifier_stage rf lower upper node gate_rect bias_clamp vss
Xcc node rf cap_cmim w=18u l=18u                 $ 0.5 pF coupling, small loss to the node's own capacitance
Xmc node gate_clamp lower upper sg13_lv_pmos w=24u l=0.13u ng=12   $ W for 141 uA at 0 dBm with a low R_in
Xmr upper gate_rect node upper sg13_lv_pmos w=24u l=0.13u ng=12
Xcs upper vss cap_cmim w=30u l=30u               $ 1.4 pF store, 10 mV ripple at 24 uA

* clamp gate, coupled to the node
Xcg node gate_clamp cap_cmim w=18u l=18u         $ 0.5 pF, carries about 93 % of the swing past the gate's 35 fF
Xrg bias_clamp gate_clamp vss rhigh w=0.5u l=200u b=0   $ about 0.5 MOhm, 250 ns with xcg, far below the run

Cw1 node vss 5f $ wire estimate
Cw2 upper vss 3f $ wire estimate
Cw3 gate_clamp vss 2f $ wire estimate
.ends rectifier_stage

* Replica of a rectifying device
* The replica sits in its main device's n-well and passes the mirror's
* current, so its source-gate voltage is the offset.
.subckt rect_replica upper gate vbn vss
Xrep gate gate upper upper sg13_lv_pmos w=0.15u l=0.75u   $ narrow and long for the optimum density at nanoamps
Xsink gate vbn vss vss sg13_lv_nmos w=0.5u l=2u          $ mirror output, L long for matching
Cw1 gate vss 2f $ wire estimate
.ends rect_replica

* Replica of a clamp device
* The replica is fed from the node's RC mean, whose resistor carries only
* the replica's current.
.subckt clamp_replica node lower upper bias vbn vss
Xrm node mean vss rhigh w=0.5u l=400u b=0        $ about 1 MOhm, 5 mV drop at 5 nA
Xcm mean lower cap_cmim w=8u l=8u                $ 100 fF, 100 ns with the resistor
Xrep bias bias mean upper sg13_lv_pmos w=0.15u l=0.75u
Xsink bias vbn vss vss sg13_lv_nmos w=0.5u l=2u
Cw1 bias vss 2f $ wire estimate
Cw2 mean vss 2f $ wire estimate
.ends clamp_replica

* Offset generator and calibrator
* The generator pumps vneg below vss for the gates that must sit there. Its
* only DC load is the dummy load, which the calibrator turns on as the power
* rises. The calibrator's small pump caps limit its current, which the
* mirror input carries and every replica's sink copies.
.subckt offset_bias rf vneg vbn vss

* generator, two negative stages, every n-well on vss
Xgp1 gen_1 rf cap_cmim w=5u l=5u                 $ 38 fF pump
Xga1 hold_1 hold_1 gen_1 vss sg13_lv_pmos w=1u l=0.13u
Xgb1 gen_1 vss vss vss sg13_lv_pmos w=1u l=0.13u
Xgs1 hold_1 vss cap_cmim w=8u l=8u               $ 100 fF stage store
Xgp2 gen_2 rf cap_cmim w=5u l=5u
Xga2 vneg vneg gen_2 vss sg13_lv_pmos w=1u l=0.13u
Xgb2 gen_2 hold_1 hold_1 vss sg13_lv_pmos w=1u l=0.13u
Xgs2 vneg vss cap_cmim w=12u l=12u               $ 220 fF, holds vneg while the gates swing

* calibrator, one stage into the mirror input, its n-well on vbn
Xcp cal rf cap_cmim w=2.6u l=2.6u                $ 10 fF pump, so the current grows with the swing and not exponentially
Xca cal cal vss vbn sg13_lv_pmos w=1u l=0.13u
Xcb vbn vbn cal vbn sg13_lv_pmos w=1u l=0.13u
Xcs vbn vss cap_cmim w=5u l=5u                   $ 38 fF store

* mirror input and dummy load
Xmi vbn vbn vss vss sg13_lv_nmos w=2u l=2u
Xdl vss vbn vneg vss sg13_lv_nmos w=0.15u l=10u  $ pulls vneg up as vbn rises

Cw1 gen_1 vss 1f $ wire estimate
Cw2 gen_2 vss 1f $ wire estimate
Cw3 cal vss 1f $ wire estimate
Cw4 vneg vss 5f $ wire estimate, runs along the row
Cw5 vbn vss 5f $ wire estimate, runs along the row
.ends offset_bias

* Stages 1 and 2 hold their clamp gates, and stage 1 its rectifying gate,
* on vneg, since their offsets put them below vss where no sink can reach.
.subckt rectifier_core rf rail vss
Xs1 rf vss b1 node_1 vneg vneg vss rectifier_stage
Xs2 rf b1 b2 node_2 gate_rect_2 vneg vss rectifier_stage
Xs3 rf b2 b3 node_3 gate_rect_3 bias_clamp_3 vss rectifier_stage
Xs4 rf b3 rail node_4 gate_rect_4 bias_clamp_4 vss rectifier_stage
Xr2 b2 gate_rect_2 vbn vss rect_replica
Xr3 b3 gate_rect_3 vbn vss rect_replica
Xr4 rail gate_rect_4 vbn vss rect_replica
Xc3 node_3 b2 b3 bias_clamp_3 vbn vss clamp_replica
Xc4 node_4 b3 rail bias_clamp_4 vbn vss clamp_replica
Xbias rf vneg vbn vss offset_bias
Cw1 rf vss 20f $ wire estimate, rf trunk
.ends rectifier_core
