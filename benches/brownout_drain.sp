* Brown-out through a load, whole front end without RF

* Supplies and load, each switched by a 10 us ramp of its conductance
* The rail comes up at 0.05 V/ms through 1 kOhm and is held, 20 kOhm then drains the storage capacitor
* for 20 ms, and weak RF returns as 2.0 V behind 300 kOhm.
.param vtop=1.6 tup=32m tdrain=52m tload=20m
Vsupply supply 0 PWL(0 0 {tup} {vtop})
Vsupplyon supplyon 0 PWL(0 1 {tdrain} 1 {tdrain+10u} 0)
Bsupply 0 rail I = v(supplyon) * (v(supply) - v(rail)) / 1k
Vloadon loadon 0 PWL(0 0 {tdrain} 0 {tdrain+10u} 1 {tdrain+tload} 1 {tdrain+tload+10u} 0)
Bload rail 0 I = v(loadon) * v(rail) / 20k
Vrfon rfon 0 PWL(0 0 {tdrain+tload} 0 {tdrain+tload+10u} 1)
Brf 0 rail I = v(rfon) * (2.0 - v(rail)) / 300k
Cstore rail 0 100n $ external storage capacitor

* Front end, port terminated
Rport rf_in 0 50
Xtop rf_in rail pgood 0 bairn
Cin pgood 0 100f $ sensor logic input estimate
.include circuits/bairn.sp

.control
set num_threads=1
save v(rail) v(pgood)

* Cap the step at 2 us as in the ramp bench, because the flag edges stopped longer steps
echo "brownout_drain: rail up to 1.6 V, drained by 20 kOhm for 20 ms, then 2.0 V behind 300 kOhm"
tran 2u 172m

* Judge only a monitor that started on the first ramp
meas tran flagbefore find v(pgood) at=52m
if flagbefore < 1.5
  echo "brownout_drain: error, the flag was not high before the drain, so there is no figure"
  quit 1
end
meas tran vdrained find v(rail) at=72m
echo "brownout_drain: the load left the rail at $&vdrained V"

* Find the flag's fall in the drain and its rise on the way back
let tf = -1
meas tran tf when v(pgood)=0.6 fall=1 from=52m
if tf < 0
  echo "brownout_drain: error, the flag did not fall with the rail"
  quit 1
end
let tr = -1
meas tran tr when v(pgood)=0.6 rise=1 from=$&tf
if tr < 0
  echo "brownout_drain: the flag did not rise again within 100 ms of the RF's return"
else
  meas tran rise_v find v(rail) at=tr
  let rise_after_ms = (tr - 0.072) * 1e3
  echo "brownout_drain: the flag rose $&rise_after_ms ms after the RF returned"
end
.endc

.end
