ponrxtia loop stability: loop gain at 0, 25 uA, 250 uA and 1 mA of average photocurrent, slow and fast
.include ../cells/frontend.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
vpd pd 0 0
xbias iref nb pb gb vdd 0 pd bias

* PHOTODIODE AND MODE
.param light=0 fast_mode=0
iphotodiode 0 in dc {light}
cphotodiode in 0 250f
vfast fast 0 {fast_mode*vdd}


* BLOCKS
* The loop is opened at out1, where R_D drives a follower gate of a few fF, so
* voltage injection alone reads the loop gain.
xfront in out1 out1r vdd 0 nb gb sink pd frontend
vinject out1_sense out1 dc 0 ac 1
xdut out1_sense out1r sink fast vdd 0 nb loop

.control
save v(out1) v(out1_sense) v(out1r) v(sink)
let unity_slow = vector(4)
let unity_fast = vector(4)
let margin_slow = vector(4)
let margin_fast = vector(4)
let offset_slow = vector(4)
let offset_fast = vector(4)
let sink_slow = vector(4)
let sink_fast = vector(4)
let index = 0
foreach current 0 25u 250u 1m
  foreach mode 0 1
    alterparam light=$current
    alterparam fast_mode=$mode
    reset
    op
    if $mode = 0
      let offset_slow[index] = v(out1) - v(out1r)
      let sink_slow[index] = v(sink)
    else
      let offset_fast[index] = v(out1) - v(out1r)
      let sink_fast[index] = v(sink)
    end
    * A loop that has not held out1 on out1r has no margin to read, so it scores
    * none instead of leaving a measure without a value.
    let held_here = abs(v(out1) - v(out1r))
    if held_here lt 0.05
      ac dec 40 1k 1g
      let gain = -v(out1) / v(out1_sense)
      let gain_db = db(gain)
      let phase_deg = 180 / pi * cph(gain)
      meas ac unity_hz when gain_db=0
      meas ac phase_unity find phase_deg at=$&unity_hz
    else
      let unity_hz = 0
      let phase_unity = -180
    end
    if $mode = 0
      let unity_slow[index] = unity_hz
      let margin_slow[index] = 180 + phase_unity
    else
      let unity_fast[index] = unity_hz
      let margin_fast[index] = 180 + phase_unity
    end
    destroy all
  end
  let index = index + 1
end

* PER LIGHT LEVEL
print unity_slow margin_slow offset_slow sink_slow
print unity_fast margin_fast offset_fast sink_fast

* FIGURES
let slow_least_khz = vecmin(unity_slow) / 1e3
let slow_greatest_khz = vecmax(unity_slow) / 1e3
let slow_dark_khz = unity_slow[0] / 1e3
let fast_least_mhz = vecmin(unity_fast) / 1e6
let fast_dark_mhz = unity_fast[0] / 1e6
let margin_least_deg = min(vecmin(margin_slow), vecmin(margin_fast))
let offset_light_mv = abs(offset_slow[2] - offset_slow[0]) * 1e3
let offset_mode_mv = abs(offset_fast[0] - offset_slow[0]) * 1e3
let sink_greatest_v = vecmax(sink_slow)
let held_mv = 1e3 * max(vecmax(abs(offset_slow)), vecmax(abs(offset_fast)))
print slow_least_khz slow_greatest_khz slow_dark_khz fast_least_mhz fast_dark_mhz margin_least_deg offset_light_mv offset_mode_mv sink_greatest_v held_mv
.endc
.end
