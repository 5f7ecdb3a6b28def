ponrxtia trim_dac block: transfer at the post-amplifier's outputs, codes 0 to 63

.include ../cells/bias.spice
.include ../cells/postamp.spice
.include ../cells/buffer.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
* pd low: the bias runs
xbias iref nb pb gb vdd 0 0 bias

* POST-AMPLIFIER AND FOLLOWERS
* Each input sits where out1 does: R_D from vdd carrying M1's 0.35 mA, drawn here
* by a copy of M5 from nb, so the pair is biased at the built level at every
* corner and the DAC alone moves the outputs. Sizes as in frontend.
xrd_p vdd inp 0 rppd w=2u l=2.35u b=0
xrd_n vdd inn 0 rppd w=2u l=2.35u b=0
xsink_p inp nb 0 0 sg13_lv_nmos w=35u l=0.5u ng=7
xsink_n inn nb 0 0 sg13_lv_nmos w=35u l=0.5u ng=7
xpost inp inn pa_p pa_n vdd 0 nb postamp
xfollow pa_p pa_n outp outn vdd 0 nb buffer
cload_p outp 0 100f
cload_n outn 0 100f

* DEVICE UNDER TEST
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 0
vbit3 b3 0 0
vbit4 b4 0 0
vbit5 b5 0 0
vhalf half 0 0
xdut b0 b1 b2 b3 b4 b5 half pa_p pa_n vdd 0 nb trim_dac

.save v(pa_p) v(pa_n)
.csparam logic_high={vdd}

.control
let output = vector(64)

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
  let output[code] = v(pa_p) - v(pa_n)
  let code = code + 1
end

* STEPS
* A bit at 1 pulls pa_p below pa_n, so every step is positive when the DAC is
* monotonic. The worst step is taken against the mean step of the 63.
let step_mv = (output[0] - output[63]) / 63 * 1000
let steps = vector(63)
let index = 0
while index < 63
  let steps[index] = (output[index] - output[index + 1]) * 1000
  let index = index + 1
end
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let dac_dnl = vecmax(abs(steps / step_mv - 1))
print step_mv
print step_max_mv
print step_min_mv
print dac_dnl

* HALF UNIT
* Stepped at code 32, where each search starts, against the mean step
set steps_plot = $curplot
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
alter vbit4 dc = 0
alter vbit5 dc = logic_high
alter vhalf dc = logic_high
op
let half_step_mv = (output[32] - (v(pa_p) - v(pa_n))) * 1000
let half_ratio = half_step_mv / {$steps_plot}.step_mv
print half_step_mv
print half_ratio
.endc
.end
