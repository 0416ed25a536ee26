* Reference drift over temperature

* Rail source, 10 kOhm
Vsrc src 0 PWL(0 0 1m {vdd})
Rsrc src rail 10k

* Reference, loaded by the monitor
Vmref rail railref 0
Xref railref vref nbias 0 reference
Xpg rail vref nbias pgood 0 pgood
Xdec rail 0 cap_cmim w=115u l=115u $ 20 pF on-chip decoupling
Cin pgood 0 100f $ sensor logic input estimate

.control
set num_threads=1
save v(vref) i(Vmref)
let temps = vector(8) * 10
let vrefs = vector(8)
let alive = 1

* Start the reference from an empty rail at each temperature
let k = 0
while k < 8
  set temp = $&temps[$&k]
  tran 10u 10m
  meas tran vnow avg v(vref) from=8m to=10m
  meas tran inow avg i(Vmref) from=8m to=10m
  let vrefs[k] = vnow
  echo "refdrift: $&temps[$&k] C, vref $&vnow V, core $&inow A"
  if inow < 17e-9 or vnow < 0.6 or vnow > 0.9
    echo "refdrift: reference not alive at $&temps[$&k] C"
    let alive = 0
  end
  destroy all
  let k = k + 1
end

* Take the box drift
if alive = 1
  let ppm_per_c = (vecmax(vrefs) - vecmin(vrefs)) / (mean(vrefs) * 70) * 1e6
  print ppm_per_c
else
  echo "refdrift: no drift is printed"
end
.endc

.end
