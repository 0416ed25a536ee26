* Power-good flag under rail ripple

* Rail source, 1 Ohm, with square ripple in series
.param tramp=36m vtop=1.8 ripple=0 tripple=2m
Vsrc src 0 PWL(0 0 {tramp} {vtop})
Vrip src pin PULSE({-ripple} {ripple} {tripple} 2n 2n 498n 1u)
Rsrc pin rail 1

* Rail neighbours, no storage capacitor
Xref rail vref nbias 0 reference
Xpg rail vref nbias pgood 0 pgood
Xlim rail 0 limiter
Xdec rail 0 cap_cmim w=115u l=115u $ 20 pF on-chip decoupling
Cin pgood 0 100f $ sensor logic input estimate

* Tighten abstol and chgtol, because the regenerative flag edge stalls the default step control
.options abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
save v(rail) v(pgood)

* Measure the rising threshold on a 50 V/s ramp
echo "ripple: measuring the rising threshold"
tran 20u 36m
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

* Hold 150 mV above it with 50 mV p-p ripple from 2 ms
alterparam tramp=1m
alterparam vtop=$vhold
alterparam ripple=25m
reset
tran 2n 2.1m 1.9m
let frac = v(pgood)/v(rail)
meas tran settled find frac at=1.99m
echo "ripple: flag over rail before the ripple starts"
print settled
meas tran pg_min_frac min frac from=2.02m to=2.1m
.endc

.end
