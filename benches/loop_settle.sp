ponrxtia loop settling: average photocurrent stepped from 1 mA to dark and back, loop slow
.include ../cells/frontend.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
vpd pd 0 0
xbias iref nb pb gb vdd 0 pd bias

* PHOTODIODE
iphotodiode 0 in pwl(0 1m 0.5u 1m 0.501u 0 12.5u 0 12.501u 1m)
cphotodiode in 0 250f

* BLOCKS
vfast fast 0 0

xfront in out1 out1r vdd 0 nb gb sink pd frontend
xdut out1 out1r sink fast vdd 0 nb loop

.tran 1n 24.5u 0 2n
.save v(out1) v(out1r) v(sink)

.control
run
let difference = v(out1) - v(out1r)

* 1 MA TO DARK
meas tran dark_final find difference at=12.4u
let away_dark = abs(difference - dark_final)
meas tran dark_last when away_dark=3.5m fall=last from=0.5u to=12.5u
let settle_dark_us = (dark_last - 0.501u) * 1e6
* The output first falls, so the overshoot is its rise past the final value.
meas tran dark_highest max difference from=1u to=12.5u
let overshoot_dark_mv = (dark_highest - dark_final) * 1e3

* DARK TO 1 MA
meas tran light_final find difference at=24.4u
let away_light = abs(difference - light_final)
meas tran light_last when away_light=3.5m fall=last from=12.5u to=24.5u
let settle_light_us = (light_last - 12.501u) * 1e6
meas tran light_lowest min difference from=13u to=24.5u
let overshoot_light_mv = (light_final - light_lowest) * 1e3

let settle_us = max(settle_dark_us, settle_light_us)
let overshoot_mv = max(overshoot_dark_mv, overshoot_light_mv)
print settle_dark_us settle_light_us settle_us overshoot_dark_mv overshoot_light_mv overshoot_mv
.endc
.end
