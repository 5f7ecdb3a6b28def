ponrxtia dac: trim DAC transfer at the output, codes 0 to 63

* Each operating point ends in gmin stepping, so it goes there straight away:
* 41.5 s became 16.2 s at tt, with the step and range within 1e-9 of before.
.option noopiter

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias vdd iref 100u
rbias vdd iref 200k

* PHOTODIODE, DARK
vphotodiode photodiode_bias 0 {vdd}
iphotodiode photodiode_bias in 0
cphotodiode in photodiode_bias 250f

* CONTROLS
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vhalf half_source 0 0
vsense sense_source 0 0
vstrobe strobe_source 0 0
rbit0 bit0 b0 100
rbit1 bit1 b1 100
rbit2 bit2 b2 100
rbit3 bit3 b3 100
rbit4 bit4 b4 100
rbit5 bit5 b5 100
rhalf half_source half 100
rsense sense_source sense_on 100
rswap sense_source swap 100
rstrobe strobe_source strobe 100
* Awake, with the loop slow as while data flow
rpd strobe_source pd 100
rfast strobe_source fast 100

* DEVICE UNDER TEST
.include ../cells/afe.spice
.include la_input.spice
xafe in outp outn vdd 0 iref b0 b1 b2 b3 b4 b5 half sense_on swap strobe decision pd fast afe
* The loop is slow here, so its mirror's mode inverters start in their slow
* state. Without this start most operating points at the crossings ss_hot_high
* and ss_cold_high failed gmin and source stepping and took ngspice's transient
* fallback; with it a few still do, and the step and range are the same.
.nodeset v(xafe.xloop.mode_n)={vdd} v(xafe.xloop.slow_sw)={vdd} v(xafe.xloop.fast_sw)=0

* LIMITING AMPLIFIER INPUTS
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input

.save v(outp) v(outn) v(xafe.pa_p) v(xafe.pa_n)
.csparam logic_high={vdd}

.control
* The last entry of output holds code 63 with the half unit also steered.
let output = vector(65)
let postamp = vector(64)

* CODE SWEEP
let code = 0
while code < 64
  let rest = code
  let level = rest - 2 * floor(rest / 2)
  alter vbit0 dc = level * logic_high
  let rest = floor(rest / 2)
  let level = rest - 2 * floor(rest / 2)
  alter vbit1 dc = level * logic_high
  let rest = floor(rest / 2)
  let level = rest - 2 * floor(rest / 2)
  alter vbit2 dc = level * logic_high
  let rest = floor(rest / 2)
  let level = rest - 2 * floor(rest / 2)
  alter vbit3 dc = level * logic_high
  let rest = floor(rest / 2)
  let level = rest - 2 * floor(rest / 2)
  alter vbit4 dc = level * logic_high
  let rest = floor(rest / 2)
  let level = rest - 2 * floor(rest / 2)
  alter vbit5 dc = level * logic_high
  op
  let output[code] = v(outp) - v(outn)
  let postamp[code] = v(xafe.pa_p) - v(xafe.pa_n)
  let code = code + 1
end

* HALF UNIT AT FULL SCALE
alter vhalf dc = logic_high
op
let output[64] = v(outp) - v(outn)

* STEP AND RANGE
* A bit at 1 pulls outp below outn, so the mean step is positive when the
* polarity is right.
let step_mv = (output[0] - output[63]) / 63 * 1000
let range_mv = abs(output[0] - output[63]) / 2 * 1000
print step_mv
print range_mv

* SINGLE STEPS
let steps = vector(63)
let index = 0
while index < 63
  let steps[index] = (output[index] - output[index + 1]) * 1000
  let index = index + 1
end
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let dnl_lsb = vecmax(abs(steps / step_mv - 1))
print step_max_mv
print step_min_mv
print dnl_lsb
let half_lsb = (output[63] - output[64]) * 1000 / step_mv
print half_lsb

* FOLLOWER GAIN
* Taken across the mid-scale carry (codes 31 and 32), a small step about balance.
let follower_gain = (output[31] - output[32]) / (postamp[31] - postamp[32])
print follower_gain
.endc
.end
