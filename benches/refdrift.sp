* Reference drift over temperature

* Rail source, 10 kOhm
Vsrc src 0 PWL(0 0 1m {vdd})
Rsrc src rail 10k

* Reference, loaded by the monitor
Vmref rail railref 0
Xref railref vref nbias 0 reference
Xpg rail vref nbias pgood 0 pgood
* Reach the decoupling through its route resistance, because the 55 mOhm of cap_cmim alone leaves a
* femtosecond rail node that stopped runs at the flag edge and the start-up kick with a timestep too small.
Xdec decap 0 cap_cmim w=115u l=115u $ 20 pF on-chip decoupling
Rdec rail decap 1 $ wire estimate, route to the decoupling plate
Cwrail rail 0 50f $ wire estimate, rail trunk
Cin pgood 0 100f $ sensor logic input estimate

.control
set num_threads=1
save v(vref) i(Vmref)
let vrefs = vector(8)
let alive = 1

* Start the reference from an empty rail at 0 to 70 C
* Cap the step at 1 us, because longer steps stopped some start-ups with a timestep too small.
* Keep every plot, because destroy would also drop the vectors that collect the results.
let k = 0
while k < 8
  let celsius = k * 10
  option temp = $&celsius
  tran 1u 4m
  meas tran vnow avg v(vref) from=3m to=4m
  meas tran inow avg i(Vmref) from=3m to=4m
  let vrefs[k] = vnow
  let inow_na = inow * 1e9
  echo "refdrift: $&celsius C, vref $&vnow V, core $&inow_na nA"
  if inow_na < 19.5 or vnow < 0.6 or vnow > 0.9
    echo "refdrift: reference not alive at $&celsius C"
    let alive = 0
  end
  let k = k + 1
end

* Take the box drift against the mean
if alive = 1
  let ppm_per_c = (vecmax(vrefs) - vecmin(vrefs)) / (mean(vrefs) * 70) * 1e6
  print ppm_per_c
else
  echo "refdrift: no drift is printed"
end
.endc

.end
