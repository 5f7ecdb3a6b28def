ponrxtia loop block: integrator transconductance from out1 - out1r to sink, slow and fast

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
xbias iref nb pb gb vdd 0 0 bias

* INPUTS AT THE OUT1 LEVEL
.param difference=0 fast_mode=0
vreplica out1r 0 {vdd-0.12}
vsignal out1 out1r {difference}
vfast fast 0 {fast_mode*vdd}

* SINK HELD AT MID RANGE
* The source takes the integrator's output current, so its slope against the
* input difference is the transconductance that sets the loop's corner.
vsink sink 0 0.55
xdut out1 out1r sink fast vdd 0 nb loop

.control
let transconductance = vector(2)
foreach mode 0 1
  alterparam fast_mode=$mode
  reset
  dc vsignal -2m 2m 1m
  let slope = (i(vsink)[4] - i(vsink)[0]) / 4m
  let transconductance[$mode] = slope
  destroy all
end
let gm_slow_us = transconductance[0] * 1e6
let gm_fast_us = transconductance[1] * 1e6
let gm_change_pct = abs(gm_fast_us / gm_slow_us - 1) * 100
print gm_slow_us gm_fast_us gm_change_pct
.endc
.end
