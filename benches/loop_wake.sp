ponrxtia loop switch and wake: fast to slow in the dark, then 100 ns of power-down under 1 mA and a wake
.include ../cells/frontend.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
xbias iref nb pb gb vdd 0 pd bias

* PHOTODIODE
iphotodiode 0 in pwl(0 0 5u 0 5.001u 1m 5.1u 1m 5.101u 0)
cphotodiode in 0 250f

* CONTROL
* fast falls at 1 us, pd is high from 5 us to 5.1 us, and fast is high again for
* 320 ns after pd falls
vfast fast 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5.1u 0 5.101u {vdd} 5.42u {vdd} 5.421u 0)
vpd pd 0 pwl(0 0 5u 0 5.001u {vdd} 5.1u {vdd} 5.101u 0)

* BLOCKS
xfront in out1 out1r vdd 0 nb gb sink pd frontend
xdut out1 out1r sink fast vdd 0 nb loop

.tran 1n 8u 0 2n
.save v(out1) v(out1r) v(sink)

.control
run
let difference = v(out1) - v(out1r)

* FAST TO SLOW
meas tran held_fast avg difference from=0.9u to=1u
meas tran held_slow avg difference from=4.9u to=5u
let switch_offset_mv = abs(held_slow - held_fast) * 1e3
* The switches' charge gives a spike of about 1 ns, so the step is read after it.
let away_switch = abs(difference - held_slow)
meas tran switch_spike max away_switch from=1u to=1.02u
meas tran switch_step max away_switch from=1.02u to=4.9u
let switch_spike_mv = switch_spike * 1e3
let switch_step_mv = switch_step * 1e3

* WAKE
let away_wake = abs(difference - held_slow)
meas tran wake_last when away_wake=0.7m fall=last from=5.101u to=8u
let wake_ns = (wake_last - 5.101u) * 1e9
meas tran wake_end max away_wake from=7.9u to=8u
let wake_end_mv = wake_end * 1e3
print switch_offset_mv switch_spike_mv switch_step_mv wake_ns wake_end_mv
.endc
.end
