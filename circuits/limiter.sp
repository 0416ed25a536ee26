* Bairn shunt limiter

.subckt limiter rail vss

* sense the rail with two long diodes, the lower one closed through rdrop
xupper_0 rail rail upper_1 vss sg13_hv_nmos w=0.3u l=10u $ six in series, W/L of 0.005 for 2.4 nA at a 1.5 V rail
xupper_1 upper_1 rail upper_2 vss sg13_hv_nmos w=0.3u l=10u
xupper_2 upper_2 rail upper_3 vss sg13_hv_nmos w=0.3u l=10u
xupper_3 upper_3 rail upper_4 vss sg13_hv_nmos w=0.3u l=10u
xupper_4 upper_4 rail upper_5 vss sg13_hv_nmos w=0.3u l=10u
xupper_5 upper_5 rail tap vss sg13_hv_nmos w=0.3u l=10u
xrdrop tap knee vss rhigh w=0.5u l=3000u $ about 9 MOhm, 64 mV at the 7 nA trip
xlower_0 knee tap lower_1 vss sg13_hv_nmos w=0.3u l=10u $ same unit as the copies below, L long for matching
xlower_1 lower_1 tap lower_2 vss sg13_hv_nmos w=0.3u l=10u
xlower_2 lower_2 tap lower_3 vss sg13_hv_nmos w=0.3u l=10u
xlower_3 lower_3 tap lower_4 vss sg13_hv_nmos w=0.3u l=10u
xlower_4 lower_4 tap lower_5 vss sg13_hv_nmos w=0.3u l=10u
xlower_5 lower_5 tap vss vss sg13_hv_nmos w=0.3u l=10u

* copy the stack current twice, once from above and once from below rdrop
xstraight_0 sum tap straight_1 vss sg13_hv_nmos w=0.3u l=10u $ 1:1 with the lower stack
xstraight_1 straight_1 tap straight_2 vss sg13_hv_nmos w=0.3u l=10u
xstraight_2 straight_2 tap straight_3 vss sg13_hv_nmos w=0.3u l=10u
xstraight_3 straight_3 tap straight_4 vss sg13_hv_nmos w=0.3u l=10u
xstraight_4 straight_4 tap straight_5 vss sg13_hv_nmos w=0.3u l=10u
xstraight_5 straight_5 tap vss vss sg13_hv_nmos w=0.3u l=10u
xdropped_0 mirror knee dropped_1 vss sg13_hv_nmos w=0.3u l=10u $ 1:1 with the lower stack, gate one drop lower
xdropped_1 dropped_1 knee dropped_2 vss sg13_hv_nmos w=0.3u l=10u
xdropped_2 dropped_2 knee dropped_3 vss sg13_hv_nmos w=0.3u l=10u
xdropped_3 dropped_3 knee dropped_4 vss sg13_hv_nmos w=0.3u l=10u
xdropped_4 dropped_4 knee dropped_5 vss sg13_hv_nmos w=0.3u l=10u
xdropped_5 dropped_5 knee vss vss sg13_hv_nmos w=0.3u l=10u

* double the dropped copy and set it against the straight one
xmirror_in_0 mirror mirror mirror_in_1 rail sg13_hv_pmos w=0.3u l=10u $ two in series, L long for matching
xmirror_in_1 mirror_in_1 mirror rail rail sg13_hv_pmos w=0.3u l=10u
xmirror_outa_0 sum mirror mirror_outa_1 rail sg13_hv_pmos w=0.3u l=10u $ two outputs for a 2:1 ratio
xmirror_outa_1 mirror_outa_1 mirror rail rail sg13_hv_pmos w=0.3u l=10u
xmirror_outb_0 sum mirror mirror_outb_1 rail sg13_hv_pmos w=0.3u l=10u
xmirror_outb_1 mirror_outb_1 mirror rail rail sg13_hv_pmos w=0.3u l=10u

* take the excess on a diode and scale it by 100 into the gate node
xexcess sum sum rail rail sg13_hv_pmos w=0.3u l=0.5u $ small diode, short for a fast sum node
xdrive drive sum rail rail sg13_hv_pmos w=30u l=0.5u $ 100 times the diode, 0.18 uA at 300 uA of shunt

* load the gate node with a resistor over a small diode
xrgate drive foot vss rhigh w=0.5u l=300u $ about 0.9 MOhm, adds gate drive above a few uA of shunt
xfoot foot foot vss vss sg13_hv_nmos w=1u l=1u $ mirrors the drive current about 200 times into the shunt at low current

* bleed the gate node from the stack so that it does not float on leakage below the trip
xbleed_0 drive tap bleed_1 vss sg13_hv_nmos w=0.3u l=10u $ 1:1 with the lower stack
xbleed_1 bleed_1 tap bleed_2 vss sg13_hv_nmos w=0.3u l=10u
xbleed_2 bleed_2 tap bleed_3 vss sg13_hv_nmos w=0.3u l=10u
xbleed_3 bleed_3 tap bleed_4 vss sg13_hv_nmos w=0.3u l=10u
xbleed_4 bleed_4 tap bleed_5 vss sg13_hv_nmos w=0.3u l=10u
xbleed_5 bleed_5 tap vss vss sg13_hv_nmos w=0.3u l=10u

* shunt the rail
xshunt rail drive vss vss sg13_hv_nmos w=100u l=0.5u ng=10 $ W for 300 uA at 0.76 V of VGS, L near the hv minimum

* estimate wire loads
cw_tap tap vss 5f $ wire estimate
cw_knee knee vss 5f $ wire estimate
cw_mirror mirror vss 5f $ wire estimate
cw_sum sum vss 5f $ wire estimate
cw_drive drive vss 20f $ wire estimate, the run to the shunt gate
cw_foot foot vss 5f $ wire estimate

.ends limiter
