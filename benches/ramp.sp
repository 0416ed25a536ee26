* Power-good thresholds on a rail ramp

* Rail source, 10 kOhm
* The slow ramp climbs at 50 V/s, so that comparator delay moves a threshold by under 5 mV.
* It falls at the same rate to 0.8 V only, because nothing below that is measured.
.param tup=36m thold=1m tdown=20m vtop=1.8 vend=0.8 store=100n
Vsrc src 0 PWL(0 0 {tup} {vtop} {tup+thold} {vtop} {tup+thold+tdown} {vend})
Rsrc src rail 10k
* Hold the slow ramp on the storage capacitor, because without it the flag's own switching current
* dipped the rail by 3 mV through Rsrc at the edge, and the edge stopped some mismatch samples.
Cstore rail 0 {store} $ external storage capacitor

* Rail neighbours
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

* Run the slow ramp up and down
* Cap the step at 2 us, because longer steps stopped some mismatch samples at the flag edges with a timestep too small
echo "ramp: slow ramp at 50 V/s"
tran 2u 57m
let tr = -1
let tf = -1
let t1 = -1
meas tran tr when v(pgood)=0.6 rise=1
meas tran tf when v(pgood)=0.6 fall=1
meas tran t1 when v(rail)=1.0 rise=1
if tr < 0 or tf < 0 or t1 < 0
  echo "ramp: the flag did not switch both ways, or the rail never reached 1.0 V"
  quit 1
end
meas tran vrise find v(rail) at=tr
meas tran vfall find v(rail) at=tf
meas tran early_slow max v(pgood) from=0 to=t1
set vrise = $&vrise
set vfall = $&vfall
set early_slow = $&early_slow

* Run the 2 V/ms ramp from an empty rail, without the storage capacitor, which would slow it
echo "ramp: 2 V/ms charge from an empty rail"
alterparam tup=0.9m
alterparam thold=0.2m
alterparam tdown=0.1m
alterparam store=0
reset
tran 1u 1m
let t2 = -1
meas tran t2 when v(rail)=1.0 rise=1
if t2 < 0
  echo "ramp: the fast rail never reached 1.0 V"
  quit 1
end
meas tran early_fast max v(pgood) from=0 to=t2

* Compare the flag's rise on the fast charge with the slow falling threshold
let tfast = -1
meas tran tfast when v(pgood)=0.6 rise=1
if tfast > 0
  meas tran vfast find v(rail) at=tfast
  echo "ramp: on the fast charge the flag rose at a rail of $&vfast V, the slow ramp fell at $vfall V"
  if vfast < $vfall
    echo "ramp: the flag rose on the fast charge below the slow falling threshold"
  end
else
  echo "ramp: the flag did not rise on the fast charge"
end

let rise_v = $vrise
let hyst_v = $vrise - $vfall
let early_max_v = max($early_slow, early_fast)
print rise_v hyst_v early_max_v
.endc

.end
