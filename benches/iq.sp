* Monitor and limiter idle current

* Rail source, 10 kOhm
Vsrc src 0 PWL(0 0 1m {vdd})
Rsrc src rail 10k

* Rail neighbours, the reference fed through its own ammeter
Vmref rail railref 0
Xref railref vref nbias 0 reference
Xpg rail vref nbias pgood 0 pgood
Xlim rail 0 limiter
* Reach the decoupling through its route resistance, because the 55 mOhm of cap_cmim alone leaves a
* femtosecond rail node that stopped runs at the flag edge and the start-up kick with a timestep too small.
Xdec decap 0 cap_cmim w=115u l=115u $ 20 pF on-chip decoupling
Rdec rail decap 1 $ wire estimate, route to the decoupling plate
Cwrail rail 0 50f $ wire estimate, rail trunk
Cin pgood 0 100f $ sensor logic input estimate

.control
set num_threads=1
save v(rail) v(vref) i(Vsrc) i(Vmref)

* Start from an empty rail and let every node settle
* Cap the step at 1 us, because longer steps stopped some start-ups with a timestep too small.
echo "iq: ramp to the rail and settle for 6 ms"
tran 1u 6m
meas tran isupply avg i(Vsrc) from=5m to=6m
meas tran iref avg i(Vmref) from=5m to=6m
meas tran vrefend avg v(vref) from=5m to=6m
let total = -isupply * 1e9
let core = iref * 1e9
echo "iq: reference current"
print core vrefend

* Print the total only for a live reference, 39 nA at tt by design
if core < 19.5 or vrefend < 0.6 or vrefend > 0.9
  echo "iq: reference not alive, so no total is printed"
else
  let total_na = total
  print total_na
end
.endc

.end
