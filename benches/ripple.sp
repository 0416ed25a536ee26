* Power-good flag under rail ripple

* Rail source, 1 Ohm, with square ripple in series
.param tramp=36m vtop=1.8 ripple=0 tripple=1
Vsrc src 0 PWL(0 0 {tramp} {vtop})
Vrip src pin PULSE({-ripple} {ripple} {tripple} 2n 2n 498n 1u)
Rsrc pin rail 1

* Rail neighbours, no storage capacitor
Xref rail vref nbias 0 reference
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
save v(rail) v(pgood)

* Measure the rising threshold on a 50 V/s ramp
* Hold the ripple off past the end of this run, because its edges would otherwise be breakpoints every 0.5 us.
echo "ripple: measuring the rising threshold"
* Cap the step at 2 us, because longer steps stopped some mismatch samples at the flag edge with a timestep too small
tran 2u 30m
let trise = -1
meas tran trise when v(pgood)=0.6 rise=1
if trise < 0
  echo "ripple: the flag never rose on the ramp"
  quit 1
end
meas tran vrise find v(rail) at=trise
let vhold = vrise + 0.15
set vhold = $&vhold
echo "ripple: holding the rail at $vhold V"

* Hold 150 mV above it and add 50 mV p-p ripple from 2 ms for 50 cycles
* Cap the step at 200 ns only, because the pulse edges are breakpoints anyway and a 2 ns cap over the whole run costs minutes.
alterparam tramp=1m
alterparam vtop=$vhold
alterparam ripple=25m
alterparam tripple=2m
reset
tran 10n 2.05m 1.9m 200n
let frac = v(pgood)/v(rail)
meas tran settled find frac at=1.99m
echo "ripple: flag over rail before the ripple starts"
print settled
meas tran pg_min_frac min frac from=2m to=2.05m
.endc

.end
