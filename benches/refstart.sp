* Reference start-up from a slow rail ramp

* Ramped copy, 0 to vdd in 100 ms through 10 kOhm
Vramp srcramp 0 PWL(0 0 100m {vdd})
Rramp srcramp railramp 10k
Vmramp railramp refrailramp 0
Xrefr refrailramp vrefr nbiasr 0 reference
Xpgr railramp vrefr nbiasr pgoodr 0 pgood
* Reach the decoupling through its route resistance, because the 55 mOhm of cap_cmim alone leaves a
* femtosecond rail node that stopped runs at the flag edge and the start-up kick with a timestep too small.
Xdecr decapr 0 cap_cmim w=115u l=115u $ 20 pF on-chip decoupling
Rdecr railramp decapr 1 $ wire estimate, route to the decoupling plate
Cwrailr railramp 0 50f $ wire estimate, rail trunk
Cinr pgoodr 0 100f $ sensor logic input estimate

* Live copy, held at vdd through 10 kOhm
Vlive srclive 0 {vdd}
Rlive srclive raillive 10k
Vmlive raillive refraillive 0
Xrefl refraillive vrefl nbiasl 0 reference
Xpgl raillive vrefl nbiasl pgoodl 0 pgood
Xdecl decapl 0 cap_cmim w=115u l=115u $ 20 pF on-chip decoupling
Rdecl raillive decapl 1 $ wire estimate, route to the decoupling plate
Cwraill raillive 0 50f $ wire estimate, rail trunk
Cinl pgoodl 0 100f $ sensor logic input estimate

* Start the live copy in its running state
* The operating point alone can settle in the dead state, which would make the comparison read zero.
.ic v(raillive)={vdd} v(refraillive)={vdd} v(xrefl.pgate)={vdd-0.75} v(xrefl.sense)={vdd}
+ v(xrefl.start)=0 v(nbiasl)=0.55 v(xrefl.x)=0.13 v(xrefl.vgate)=0.75 v(vrefl)=0.78

.control
set num_threads=1
save v(vrefr) v(vrefl) i(Vmramp) i(Vmlive)

* Run both copies past the end of the ramp
* Cap the step at 2 us as in the ramp bench, because with 20 us the flag edge at the rising threshold stopped the run at ff_hot with a timestep too small.
echo "refstart: rail ramp of 100 ms against a copy started live"
tran 2u 120m
meas tran vramp avg v(vrefr) from=115m to=120m
meas tran vlive avg v(vrefl) from=115m to=120m
meas tran iramp avg i(Vmramp) from=115m to=120m
meas tran ilive avg i(Vmlive) from=115m to=120m
let ramp_na = iramp * 1e9
let live_na = ilive * 1e9
echo "refstart: ramped vref $&vramp V at $&ramp_na nA, live vref $&vlive V at $&live_na nA"

* Judge only against a live copy, 39 nA at tt by design
if live_na < 19.5 or vlive < 0.6 or vlive > 0.9
  echo "refstart: error, the copy started live is not alive, so there is no figure"
  quit 1
end
let vref_error_pct = abs(vramp - vlive) / vlive * 100
print vref_error_pct
.endc

.end
