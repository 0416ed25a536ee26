* Brown-out to 0 V and back, whole front end without RF

* Rail source through 1 kOhm
* Up at 0.05 V/ms and held, down at 0.1 V/ms, 2 ms at 0 V, back up at 0.05 V/ms and held 100 ms.
.param vtop=1.6 tup=32m thold=20m tfall=16m tzero=2m trise=32m
.param tdown={tup+thold} tback={tup+thold+tfall+tzero+trise}
Vsrc src 0 PWL(0 0 {tup} {vtop} {tdown} {vtop} {tdown+tfall} 0 {tdown+tfall+tzero} 0 {tback} {vtop})
Rsrc src rail 1k
Cstore rail 0 100n $ external storage capacitor

* Front end, port terminated
Rport rf_in 0 50
Xtop rf_in rail pgood 0 bairn
Cin pgood 0 100f $ sensor logic input estimate
.include circuits/bairn.sp

.control
set num_threads=1
save v(rail) v(pgood) v(xtop.vref)

* Cap the step at 2 us as in the ramp bench, because the flag edges stopped longer steps
echo "brownout: rail up to 1.6 V, down to 0 V at 0.1 V/ms and back at 0.05 V/ms"
tran 2u 202m

* Judge only a monitor that started on the first ramp
meas tran vbefore avg v(xtop.vref) from=51m to=52m
meas tran flagbefore find v(pgood) at=52m
if flagbefore < 1.5
  echo "brownout: error, the flag was not high before the fall, so there is no figure"
  quit 1
end

* Find the flag's fall on the way down and its rise on the way back
let tf = -1
meas tran tf when v(pgood)=0.6 fall=1 from=52m
if tf < 0
  echo "brownout: error, the flag did not fall with the rail"
  quit 1
end
meas tran vafter avg v(xtop.vref) from=201m to=202m
let vref_error_pct = abs(vafter - vbefore) / vbefore * 100
print vref_error_pct
let tr = -1
meas tran tr when v(pgood)=0.6 rise=1 from=$&tf
if tr < 0
  echo "brownout: the flag did not rise again within 100 ms of the rail's return"
else
  meas tran rise_v find v(rail) at=tr
  let rise_after_ms = (tr - 0.102) * 1e3
  echo "brownout: the flag rose $&rise_after_ms ms after the rail was back at 1.6 V"
end
.endc

.end
