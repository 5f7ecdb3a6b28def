ponrxtia loop start-up: supply ramp with the hold capacitor at 0 V and the loop fast
.include ../scratch/frontend.spice

* SUPPLY AND BIAS
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
xbias iref nb pb gb vdd 0 pd bias

* PHOTODIODE AND CONTROL
iphotodiode 0 in dc 0
cphotodiode in 0 250f
vfast fast 0 pwl(0 0 100n {vdd})
vpd pd 0 0

* BLOCKS
xfront in out1 out1r vdd 0 nb gb sink pd frontend
xdut out1 out1r sink fast pd vdd 0 nb loop

.tran 1n 700n 0 1n
.save v(out1) v(out1r) v(sink)

.control
run
let difference = v(out1) - v(out1r)

* Settled means within 0.35 mV of the mean over the last 10 ns, a quarter of a
* DAC step at the output.
meas tran final avg difference from=690n to=700n
meas tran drift avg difference from=640n to=650n
let drift_mv = abs(drift - final) * 1e3
let away = abs(difference - final)
meas tran last_out when away=0.35m fall=last from=100n to=700n
let startup_ns = (last_out - 100n) * 1e9
print startup_ns drift_mv
.endc
.end
