ponrxtia loop start-up: supply ramp with the hold capacitor at 0 V and the loop fast, then slow
.include ../cells/frontend.spice

* SUPPLY AND BIAS
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
xbias iref nb pb gb vdd 0 pd bias

* PHOTODIODE AND CONTROL
* fast falls 560 ns after the ramp, where the trim's done rises about 276 ns
* after a 200 ns reset and fast stays high for 8 more cycles
iphotodiode 0 in dc 0
cphotodiode in 0 250f
vfast fast 0 pwl(0 0 100n {vdd} 660n {vdd} 661n 0)
vpd pd 0 0

* BLOCKS
xfront in out1 out1r vdd 0 nb gb sink pd frontend
xdut out1 out1r sink fast vdd 0 nb loop

.tran 1n 3u 0 2n
.save v(out1) v(out1r) v(sink) v(xdut.hold)

.control
run
let difference = v(out1) - v(out1r)

* FAST
* Settled means within 0.35 mV of the mean over the last 10 ns before fast
* falls, a quarter of a DAC step at the output.
meas tran final avg difference from=650n to=660n
let away = abs(difference - final)
meas tran last_out when away=0.35m fall=last from=100n to=660n
let startup_ns = (last_out - 100n) * 1e9
meas tran hold_lag find v(sink) at=659n
meas tran hold_at find v(xdut.hold) at=659n
let hold_lag_mv = abs(hold_lag - hold_at) * 1e3

* SLOW
meas tran slow_final avg difference from=2.99u to=3u
let switch_offset_mv = abs(slow_final - final) * 1e3
print startup_ns hold_lag_mv switch_offset_mv
.endc
.end
