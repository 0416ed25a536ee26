* Replica bias: the reference's current through the core's bias mirror
*
* The reference runs from a 1.0 V rail and the core copies its current from
* nbias into its mirror input. With rf grounded the calibrator and the offset
* generator add nothing, so the figures are the bias that the reference alone
* sets. Stage 4's rectifying replica hangs from the rail, so its source-gate
* voltage is the offset that it gives its main device at this current. The
* optimum offsets that held runs with ideal sources found are 0.375 / 0.475 /
* 0.275 V at tt / ss_cold / ff_hot (doc/failures/rectifier.rst, Ideal-level
* offsets).

Vrail rail 0 1.0
Vmref rail railref 0
Xref railref vref nbias 0 reference
Vrf rf 0 0
Xcore rf rail nbias 0 rectifier_core

.control
set num_threads=1
save v(xcore.gate_rect_4) i(Vmref) @n.xcore.xbias.xmi.nsg13_hv_nmos[ids] @n.xcore.xr4.xsink.nsg13_hv_nmos[ids]

* The reference starts from its own start-up path and settles in a few ms
echo "replica_bias: settle the reference and the mirror for 10 ms"
tran 10u 10m
meas tran mirror avg @n.xcore.xbias.xmi.nsg13_hv_nmos[ids] from=9m to=10m
meas tran sink avg @n.xcore.xr4.xsink.nsg13_hv_nmos[ids] from=9m to=10m
meas tran vgate avg v(xcore.gate_rect_4) from=9m to=10m
meas tran iref avg i(Vmref) from=9m to=10m

let ref_na = iref * 1e9
let bias_na = mirror * 1e9
let sink_na = sink * 1e9
let offset_v = 1.0 - vgate
print ref_na bias_na sink_na offset_v
.endc

.end
