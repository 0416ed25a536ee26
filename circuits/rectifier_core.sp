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
Xgs gate_rect upper cap_cmim w=18u l=18u         $ 0.5 pF, holds the gate still against the node's swing through C_gs

* clamp gate, coupled to the node
Xcg node gate_clamp cap_cmim w=18u l=18u         $ 0.5 pF, carries about 93 % of the swing past the gate's 35 fF
Xrg bias_clamp gate_clamp vss rhigh w=0.5u l=200u b=0   $ about 0.5 MOhm, 250 ns with xcg, far below the run

Cw1 node vss 5f $ wire estimate
Cw2 upper vss 3f $ wire estimate
Cw3 gate_clamp vss 2f $ wire estimate
.ends rectifier_stage

* Replica of a rectifying device
* The replica sits in its main device's n-well and passes the mirror's
* current, so its source-gate voltage is the offset. The sink returns to
* vss, or to vneg where the gate sits below vss at low rails (stage 1's
* gates and stage 2's clamp bias): a sink into vss can't pull a node below
* it, and turns round and pushes once the node is there.
.subckt rect_replica upper gate vbn return vss
Xrep gate gate upper upper sg13_lv_pmos w=0.6u l=10u    $ L=10 um for a threshold that follows the main device's over the corners; W for an offset about 60 mV under the -10 dBm optimum at 1.7 to 3.2 nA, between the -16 and -10 dBm optima
Xsink gate vbn return vss sg13_hv_nmos w=0.4u l=10u   $ mirror output, one to one; hv for 0.5 V of gate drive, so the mirror input is saturated at every corner
Cw1 gate vss 2f $ wire estimate
.ends rect_replica

* Replica of a clamp device
* The replica is fed from the node's RC mean, whose resistor carries only
* the replica's current.
.subckt clamp_replica node lower upper bias vbn return vss
Xrm node mean vss rhigh w=0.5u l=400u b=0        $ about 1 MOhm, 3 mV drop at 3 nA
Xcm mean lower cap_cmim w=8u l=8u                $ 100 fF, 100 ns with the resistor
Xrep bias bias mean upper sg13_lv_pmos w=0.6u l=10u     $ as the rectifying replica
Xsink bias vbn return vss sg13_hv_nmos w=0.4u l=10u
Cw1 bias vss 2f $ wire estimate
Cw2 mean vss 2f $ wire estimate
.ends clamp_replica

* Mirror copy for the gates below vss
* Stage 1's replicas and stage 2's clamp replica sink into vneg, so a copy
* of the mirror current, taken through the rail, sets a mirror input
* referred to vneg. The copy is a quarter of the mirror current, because
* vneg carries it four times from the generator's pumps, which give only a
* few nA at -16 dBm; stage 1's offsets come out about 45 mV lower, where
* the gates sit below vss at low rails anyway. The copy's PMOS are hv,
* because they see the whole rail from gate to drain.
.subckt negative_bias rail vbn vneg vbn_neg vss
Xtake pmirror vbn vss vss sg13_hv_nmos w=0.4u l=10u   $ one more mirror output, as in each replica
Xpin pmirror pmirror rail rail sg13_hv_pmos w=2u l=10u    $ four to one, L long for matching
Xpout vbn_neg pmirror rail rail sg13_hv_pmos w=0.5u l=10u
Xnin vbn_neg vbn_neg vneg vss sg13_hv_nmos w=0.4u l=10u  $ mirror input referred to vneg, its source and body as the sinks' there
Cw1 pmirror vss 2f $ wire estimate
Cw2 vbn_neg vss 5f $ wire estimate, runs to stage 1
.ends negative_bias

* Offset generator, calibrator and bias mirror
* The generator pumps vneg below vss for the gates that must sit there, and
* step_2 is its midpoint. Its only DC loads are the replicas that sink into
* vneg. The mirror input on vbn carries the bias current that every
* replica's sink copies. The reference's current, taken from nbias, sets it
* once the rail runs the reference; it spreads 2.5 to 4.3 nA over the
* corners, where a current set by an NMOS threshold spread a hundredfold.
* The calibrator adds a trickle that rises with RF, so the replicas are
* biased before the reference runs. Every n-well of the generator is on
* vss, and the calibrator's on vbn, so no junction is forward biased.
.subckt offset_bias rf rail nbias vneg vbn vss

* copy of the reference's current into the mirror input
Xref pmirror nbias vss vss sg13_hv_nmos w=0.4u l=10u  $ copies the reference's 1/10 um nbias diode at about 2.3 nA (tt), L as the diode's for matching
Xpin pmirror pmirror rail rail sg13_hv_pmos w=1u l=10u  $ one to one, hv because it sees the rail, L long for matching
Xpout vbn pmirror rail rail sg13_hv_pmos w=1u l=10u

* generator, four negative stages
Xgp1 gen_1 rf cap_cmim w=3.6u l=3.6u             $ 20 fF pumps, for three replica currents at -10 dBm
Xga1 gen_1 gen_1 step_1 vss sg13_lv_pmos w=1u l=0.13u
Xgb1 vss vss gen_1 vss sg13_lv_pmos w=1u l=0.13u
Xgs1 step_1 vss cap_cmim w=2.2u l=2.2u           $ 7 fF stage stores: the nA of the pumps settle them within the held runs (20 fF left vneg creeping after four continuations)
Xgp2 gen_2 rf cap_cmim w=3.6u l=3.6u
Xga2 gen_2 gen_2 step_2 vss sg13_lv_pmos w=1u l=0.13u
Xgb2 step_1 step_1 gen_2 vss sg13_lv_pmos w=1u l=0.13u
Xgs2 step_2 vss cap_cmim w=2.2u l=2.2u
Xgp3 gen_3 rf cap_cmim w=3.6u l=3.6u
Xga3 gen_3 gen_3 step_3 vss sg13_lv_pmos w=1u l=0.13u
Xgb3 step_2 step_2 gen_3 vss sg13_lv_pmos w=1u l=0.13u
Xgs3 step_3 vss cap_cmim w=2.2u l=2.2u
Xgp4 gen_4 rf cap_cmim w=3.6u l=3.6u
Xga4 gen_4 gen_4 vneg vss sg13_lv_pmos w=1u l=0.13u
Xgb4 step_3 step_3 gen_4 vss sg13_lv_pmos w=1u l=0.13u
Xgs4 vneg vss cap_cmim w=2.6u l=2.6u             $ 10 fF with 5 fF of wiring, 0.1 mV of ripple at 3 nA
Xdl vneg vneg vss vss sg13_lv_pmos w=0.15u l=10u  $ dummy load, keeps vneg within about one threshold of vss at 0 dBm; L long, so it takes little of the pumps' nA at -16 dBm, fast and hot

* calibrator, two stages into the mirror input
Xcp1 cal_1 rf cap_cmim w=3.2u l=3.2u             $ 15 fF pumps
Xca1 cal_1 cal_1 vss vbn sg13_lv_pmos w=0.15u l=1u   $ long diodes: a trickle, about 0.1 nA at -10 dBm (tt), beside the reference's current
Xcb1 step_cal step_cal cal_1 vbn sg13_lv_pmos w=0.15u l=1u
Xcs1 step_cal vss cap_cmim w=3.2u l=3.2u
Xcp2 cal_2 rf cap_cmim w=3.2u l=3.2u
Xca2 cal_2 cal_2 step_cal vbn sg13_lv_pmos w=0.15u l=1u
Xcb2 vbn vbn cal_2 vbn sg13_lv_pmos w=0.15u l=1u
Xcs2 vbn vss cap_cmim w=5u l=5u                  $ 38 fF store
Xmi vbn vbn vss vss sg13_hv_nmos w=0.4u l=10u   $ mirror input, one to one with each sink; 1.7 / 2.3 / 3.2 nA at ss_cold / tt / ff_hot

Cw1 gen_1 vss 1f $ wire estimate
Cw2 gen_2 vss 1f $ wire estimate
Cw3 gen_3 vss 1f $ wire estimate
Cw4 gen_4 vss 1f $ wire estimate
Cw5 cal_1 vss 1f $ wire estimate
Cw6 cal_2 vss 1f $ wire estimate
Cw7 vneg vss 5f $ wire estimate, runs along the row
Cw8 vbn vss 5f $ wire estimate, runs along the row
Cw9 pmirror vss 2f $ wire estimate

.ends offset_bias

.subckt rectifier_core rf rail nbias vss
Xs1 rf vss b1 node_1 gate_rect_1 bias_clamp_1 vss rectifier_stage
Xs2 rf b1 b2 node_2 gate_rect_2 bias_clamp_2 vss rectifier_stage
Xs3 rf b2 b3 node_3 gate_rect_3 bias_clamp_3 vss rectifier_stage
Xs4 rf b3 rail node_4 gate_rect_4 bias_clamp_4 vss rectifier_stage
Xr1 b1 gate_rect_1 vbn_neg vneg vss rect_replica
Xr2 b2 gate_rect_2 vbn vss vss rect_replica
Xr3 b3 gate_rect_3 vbn vss vss rect_replica
Xr4 rail gate_rect_4 vbn vss vss rect_replica
Xc1 node_1 vss b1 bias_clamp_1 vbn_neg vneg vss clamp_replica
Xc2 node_2 b1 b2 bias_clamp_2 vbn_neg vneg vss clamp_replica
Xc3 node_3 b2 b3 bias_clamp_3 vbn vss vss clamp_replica
Xc4 node_4 b3 rail bias_clamp_4 vbn vss vss clamp_replica
Xn1 rail vbn vneg vbn_neg vss negative_bias
Xbias rf rail nbias vneg vbn vss offset_bias
Cw1 rf vss 20f $ wire estimate, rf trunk
.ends rectifier_core
