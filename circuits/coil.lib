* Matching coil of Q 20

* The coil is off the drawn core and the kit has no inductor model, so it is
* given as inductance with the series resistance that sets Q 20 at 2.45 GHz.
.subckt coil_q20 a b l=20n q=20 f=2.45g
L1 a mid {l}
R1 mid b {2*3.14159265*f*l/q}
.ends coil_q20
