Bairn limiter I-V

* hold one rail at 1.5 V and then 1.55 V through 100 ohm
vhold hold 0 pwl(0 0 100u 1.5 1m 1.5 1.05m 1.55 2m 1.55)
rhold hold rail_held 100
cheld rail_held 0 100n
xheld rail_held 0 limiter

* feed two more rails from 300 uA and 10 uA sources
ihigh 0 rail_high 300u
chigh rail_high 0 100n
xhigh rail_high 0 limiter

ilow 0 rail_low 10u
clow rail_low 0 100n
xlow rail_low 0 limiter

* start the fed rails near their clamp to shorten the charge
.ic v(rail_high)=1.7 v(rail_low)=1.7

.control
set num_threads=1
save i(vhold) v(rail_high) v(rail_low)

* cap the step at 2 us so that ringing near the 10 to 15 kHz loop crossover is resolved
tran 1u 4m 0 2u

* resample on a 1 us grid so that an index is a time in microseconds
linearize

* average the held current over the last 200 us of each step
let i_1v5_na = -mean(i(vhold)[800,1000]) * 1e9
let i_1v55_ua = -mean(i(vhold)[1800,2000]) * 1e6
print i_1v5_na i_1v55_ua

* print a fed rail only if it moved less than 1 mV over the last millisecond
let v_300ua_v = mean(v(rail_high)[3800,4000])
let v_10ua_v = mean(v(rail_low)[3800,4000])
let drift_high = vecmax(v(rail_high)[3000,4000]) - vecmin(v(rail_high)[3000,4000])
let drift_low = vecmax(v(rail_low)[3000,4000]) - vecmin(v(rail_low)[3000,4000])
if drift_high < 1m
  print v_300ua_v
else
  echo error: the 300 uA rail has not settled
end
if drift_low < 1m
  print v_10ua_v
else
  echo error: the 10 uA rail has not settled
end
.endc

.end
