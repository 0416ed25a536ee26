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

* Gain stage
XGP stage out1 rail rail sg13_hv_pmos w=1u l=4u ng=1
XGN stage nbias vss vss sg13_hv_nmos w=0.5u l=10u ng=1 $ about 6 nA, the only static current with the flag high

* Release once vref is within about 80 mV of its settled value
XBD pbias pbias rail rail sg13_hv_pmos w=1u l=10u ng=1
XBN pbias nbias vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ about 3 nA of PMOS bias
XRL notready pbias rail rail sg13_hv_pmos w=1u l=10u ng=1
XRD1 notready vref rd1 vss sg13_hv_nmos w=0.3u l=10u ng=1 $ three long in series sink about 9 x XRL at the settled vref
XRD2 rd1 vref rd2 vss sg13_hv_nmos w=0.3u l=10u ng=1
XRD3 rd2 vref vss vss sg13_hv_nmos w=0.3u l=10u ng=1
XRU notready rail rail rail sg13_hv_pmos w=4u l=0.5u ng=1 $ leakage holds notready high while nbias is absent
XRS stage notready vss vss sg13_hv_nmos w=1u l=1u ng=1 $ holds the flag low until release

* Flag buffer
XBP1 flagb stage rail rail sg13_hv_pmos w=0.3u l=2u ng=1
XBN1 flagb stage vss vss sg13_hv_nmos w=0.3u l=2u ng=1
XBP2 pgood flagb rail rail sg13_hv_pmos w=2u l=0.5u ng=1 $ drives 100 fF of logic input
XBN2 pgood flagb vss vss sg13_hv_nmos w=1u l=0.5u ng=1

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
CWPBIAS pbias vss 1f $ wire estimate
CWNOTREADY notready vss 2f $ wire estimate
CWFLAGB flagb vss 2f $ wire estimate
CWPGOOD pgood vss 5f $ wire estimate, flag route to the pin

.ends pgood
