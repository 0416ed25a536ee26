* Power-good comparator
* Junction areas are left to the kit's model, which computes them from w and ng.

.subckt pgood rail vref nbias pgood vss

* Divider, 24 units of 1.26 MOhm
* The rising threshold is vref x 22/13, and the flag opens two units at the bottom for 70 mV of hysteresis.
XRT1 rail t1 vss rhigh w=0.5u l=48u b=7
XRT2 t1 t2 vss rhigh w=0.5u l=48u b=7
XRT3 t2 t3 vss rhigh w=0.5u l=48u b=7
XRT4 t3 t4 vss rhigh w=0.5u l=48u b=7
XRT5 t4 t5 vss rhigh w=0.5u l=48u b=7
XRT6 t5 t6 vss rhigh w=0.5u l=48u b=7
XRT7 t6 t7 vss rhigh w=0.5u l=48u b=7
XRT8 t7 t8 vss rhigh w=0.5u l=48u b=7
XRT9 t8 tap vss rhigh w=0.5u l=48u b=7
XRM1 tap m1 vss rhigh w=0.5u l=48u b=7
XRM2 m1 m2 vss rhigh w=0.5u l=48u b=7
XRM3 m2 m3 vss rhigh w=0.5u l=48u b=7
XRM4 m3 m4 vss rhigh w=0.5u l=48u b=7
XRM5 m4 m5 vss rhigh w=0.5u l=48u b=7
XRM6 m5 m6 vss rhigh w=0.5u l=48u b=7
XRM7 m6 m7 vss rhigh w=0.5u l=48u b=7
XRM8 m7 m8 vss rhigh w=0.5u l=48u b=7
XRM9 m8 m9 vss rhigh w=0.5u l=48u b=7
XRM10 m9 m10 vss rhigh w=0.5u l=48u b=7
XRM11 m10 m11 vss rhigh w=0.5u l=48u b=7
XRM12 m11 m12 vss rhigh w=0.5u l=48u b=7
XRM13 m12 hyst vss rhigh w=0.5u l=48u b=7
XRH1 hyst h1 vss rhigh w=0.5u l=48u b=7
XRH2 h1 vss vss rhigh w=0.5u l=48u b=7
XSW hyst flagb vss vss sg13_hv_nmos w=1u l=1u ng=1 $ on while the flag is low, 20 kOhm against 2.5 MOhm

* Input stage, W L 24 um2 for matching
XTAIL tail nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 $ copies the reference diode, about 12 nA
XINP out1 tap tail vss sg13_hv_nmos w=4u l=6u ng=1
XINN load vref tail vss sg13_hv_nmos w=4u l=6u ng=1
XLDD load load rail rail sg13_hv_pmos w=4u l=6u ng=1
XLDO out1 load rail rail sg13_hv_pmos w=4u l=6u ng=1

* Gain stage, current-limited pull-up
* The pull-up is limited to a copy of the core current, because at a high rail an unlimited XGP drove
* stage so fast at release that the flag edge stalled the transient step control.
XGL glimit pbias rail rail sg13_hv_pmos w=4u l=10u ng=1 $ about 7.7 nA, twice what XGN sinks, and off without nbias
XGP stage out1 glimit rail sg13_hv_pmos w=1u l=4u ng=1
XGN stage nbias vss vss sg13_hv_nmos w=0.5u l=10u ng=1 $ about 3.4 nA, the only static current with the flag high

* Release once the reference carries its settled current
* A copy of the core current develops about 0.97 V across rhigh (tt) and turns XRN on. A half-started
* core carries a hundredth of its current or less, so ready stays near vss and the flag is held low.
XBN pbias nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 $ copies the nbias diode, about 7.7 nA
XBD pbias pbias rail rail sg13_hv_pmos w=4u l=10u ng=1
XRL ready pbias rail rail sg13_hv_pmos w=4u l=10u ng=1
XRD1 ready d1 vss rhigh w=0.5u l=240u b=7 $ 20 segments of 6.3 MOhm, 126 MOhm for 0.97 V at 7.7 nA (tt)
XRD2 d1 d2 vss rhigh w=0.5u l=240u b=7
XRD3 d2 d3 vss rhigh w=0.5u l=240u b=7
XRD4 d3 d4 vss rhigh w=0.5u l=240u b=7
XRD5 d4 d5 vss rhigh w=0.5u l=240u b=7
XRD6 d5 d6 vss rhigh w=0.5u l=240u b=7
XRD7 d6 d7 vss rhigh w=0.5u l=240u b=7
XRD8 d7 d8 vss rhigh w=0.5u l=240u b=7
XRD9 d8 d9 vss rhigh w=0.5u l=240u b=7
XRD10 d9 d10 vss rhigh w=0.5u l=240u b=7
XRD11 d10 d11 vss rhigh w=0.5u l=240u b=7
XRD12 d11 d12 vss rhigh w=0.5u l=240u b=7
XRD13 d12 d13 vss rhigh w=0.5u l=240u b=7
XRD14 d13 d14 vss rhigh w=0.5u l=240u b=7
XRD15 d14 d15 vss rhigh w=0.5u l=240u b=7
XRD16 d15 d16 vss rhigh w=0.5u l=240u b=7
XRD17 d16 d17 vss rhigh w=0.5u l=240u b=7
XRD18 d17 d18 vss rhigh w=0.5u l=240u b=7
XRD19 d18 d19 vss rhigh w=0.5u l=240u b=7
XRD20 d19 vss vss rhigh w=0.5u l=240u b=7
XRN notready ready vss vss sg13_hv_nmos w=10u l=1u ng=2 $ wide, so it sinks the 27 nA of XRU at ss_cold with bcs rhigh, where ready is lowest
* Pull notready up through rhigh, which needs no bias
* A leakage pull-up is too weak at ss_cold to keep XRS on against the gain stage.
XRU1 rail u1 vss rhigh w=0.5u l=240u b=7 $ 16 segments, 100 MOhm, 15 nA at 1.5 V once released
XRU2 u1 u2 vss rhigh w=0.5u l=240u b=7
XRU3 u2 u3 vss rhigh w=0.5u l=240u b=7
XRU4 u3 u4 vss rhigh w=0.5u l=240u b=7
XRU5 u4 u5 vss rhigh w=0.5u l=240u b=7
XRU6 u5 u6 vss rhigh w=0.5u l=240u b=7
XRU7 u6 u7 vss rhigh w=0.5u l=240u b=7
XRU8 u7 u8 vss rhigh w=0.5u l=240u b=7
XRU9 u8 u9 vss rhigh w=0.5u l=240u b=7
XRU10 u9 u10 vss rhigh w=0.5u l=240u b=7
XRU11 u10 u11 vss rhigh w=0.5u l=240u b=7
XRU12 u11 u12 vss rhigh w=0.5u l=240u b=7
XRU13 u12 u13 vss rhigh w=0.5u l=240u b=7
XRU14 u13 u14 vss rhigh w=0.5u l=240u b=7
XRU15 u14 u15 vss rhigh w=0.5u l=240u b=7
XRU16 u15 notready vss rhigh w=0.5u l=240u b=7
XRS stage notready vss vss sg13_hv_nmos w=1u l=1u ng=1 $ holds the flag low until release

* Flag buffer
XBP1 flagb stage rail rail sg13_hv_pmos w=0.3u l=2u ng=1
XBN1 flagb stage vss vss sg13_hv_nmos w=0.3u l=2u ng=1
XBP2 pgood flagb rail rail sg13_hv_pmos w=1u l=2u ng=1 $ long, so the rail sees no sharp current step at the flag edge
XBN2 pgood flagb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 $ edges of about 100 ns into 100 fF of logic input

* Hold the flag low on a fast rail rise
* Below about 0.6 V of rail the buffer devices carry picoamps and can't follow a 2 V/ms rise, so flagb is
* tied to the rail and stage to vss by MOS capacitors. A cap_cmim is not used here, because its 55 mOhm
* series resistor makes a femtosecond node that stalls the transient step control.
XCF rail flagb rail rail sg13_hv_pmos w=4u l=4u ng=1 $ about 35 fF from the rail to flagb
XCS vss stage vss vss sg13_hv_nmos w=4u l=4u ng=1 $ about 35 fF from stage to vss, slows stage to microseconds

* Wire estimates
CWTAP tap vss 2f $ wire estimate
CWHYST hyst vss 2f $ wire estimate
CWTAIL tail vss 1f $ wire estimate
CWOUT1 out1 vss 2f $ wire estimate
CWLOAD load vss 1f $ wire estimate
CWSTAGE stage vss 2f $ wire estimate
CWGLIMIT glimit vss 1f $ wire estimate
CWPBIAS pbias vss 1f $ wire estimate
CWNOTREADY notready vss 2f $ wire estimate
CWREADY ready vss 2f $ wire estimate
CWFLAGB flagb vss 2f $ wire estimate
CWPGOOD pgood vss 5f $ wire estimate, flag route to the pin

.ends pgood
