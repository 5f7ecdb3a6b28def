ponrxtia trim_dc: kept code against the rounding rule, two known DC photocurrents
* The first run trims dark, then asserts reset again with 20 uA on and trims once
* more. The dark trim gives the balanced offset and the DAC unit, and the reading
* at code 0 with light gives 20 uA times the DC transimpedance, so the kept code
* of the second trim can be predicted without reading its own result. The second
* run repeats the lit trim with a current chosen from the first run's readings,
* so that the rounding position lies three quarters of the way between two codes,
* where a truncating search keeps the code below.
.include ../cells/afe.spice
.include ../cells/receiver.spice
.include la_input.spice
.include receiver_stimulus.spice

.param light=20u light_at=580n rearm=580n rearm_release=700n
iphotodiode photodiode_bias in pwl(0 0 {light_at} 0 {light_at+100p} {light})
.csparam light={light}
.csparam light_at={light_at}
.csparam rearm={rearm}
.csparam rearm_release={rearm_release}

.control
save v(outp) v(outn) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.half) v(done)
set wr_singlescale
set wr_vecnames

* DARK TRIM, THEN 20 UA
tran 50p 880n
let diff = v(outp) - v(outn)
let code5 = v(xdut.code5)
let code4 = v(xdut.code4)
let code3 = v(xdut.code3)
let code2 = v(xdut.code2)
let code1 = v(xdut.code1)
let code0 = v(xdut.code0)
let half = v(xdut.half)
let done = v(done)
wrdata trim_dc_first.txt diff code5 code4 code3 code2 code1 code0 half done
print ramp_end reset_release rearm rearm_release supply light

* SECOND CURRENT
* Readings of the first run, as measure/trim.tcl takes them again in the post step
let dark_from = reset_release - 10n
meas tran dark_zero avg diff from=$&dark_from to=reset_release
let kept_from = rearm - 20n
let kept_to = rearm - 10n
meas tran dark_kept avg diff from=$&kept_from to=$&kept_to
let lit_from = rearm_release - 10n
meas tran lit_zero avg diff from=$&lit_from to=rearm_release
let kept = 0
foreach bit code5 code4 code3 code2 code1 code0
  meas tran level find $bit at=$&kept_to
  let kept = 2 * kept + (level gt supply / 2)
end
let unit = (dark_zero - dark_kept) / (2 * kept + 1)
let dark_balanced = dark_zero - 63.5 * unit
let position = ((dark_balanced + lit_zero - dark_zero) / unit + 62.5) / 2
let target = floor(position) + 0.75
let second_light = light * (unit * (2 * target - 62.5) - dark_balanced) / (lit_zero - dark_zero)
print kept unit position second_light
alterparam light = $&second_light
reset
tran 50p 880n
let diff = v(outp) - v(outn)
let code5 = v(xdut.code5)
let code4 = v(xdut.code4)
let code3 = v(xdut.code3)
let code2 = v(xdut.code2)
let code1 = v(xdut.code1)
let code0 = v(xdut.code0)
let half = v(xdut.half)
let done = v(done)
wrdata trim_dc_second.txt diff code5 code4 code3 code2 code1 code0 half done
.endc
.end
