* L-match

* The coil sits off the drawn core and the kit has no inductor model, so it is
* given here as inductance with the series resistance that sets Q 20 at 2.45 GHz.
.subckt lmatch rf_in rf vss l=11.7n
Cpad rf_in vss 150f $ pad and ESD estimate
Lcoil rf_in coil {l}                      $ series arm of the L-match
Rcoil coil rf {2*3.14159265*2.45g*l/20}    $ Q 20 at 2.45 GHz
Ccoil rf vss 30f $ coil end and wire estimate
Xshunt rf vss cap_cmim w=3.7u l=3.7u       $ shunt arm, 20 fF beside the coil end and the core's own input capacitance
.ends lmatch
