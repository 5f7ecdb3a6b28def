ponrxtia noise: input-referred noise current of the receiver, 1 MHz to 3 GHz
.option noopiter
.include ../cells/afe.spice
.include la_input.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k

* FIXED CODE
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
rbit0 code_low b0 100
rbit1 code_low b1 100
rbit2 code_low b2 100
rbit3 code_low b3 100
rbit4 code_low b4 100
rbit5 code_high b5 100
rhalf code_low half 100
rsense code_low sense_on 100
rswap code_low swap 100
rstrobe code_low strobe 100
* Awake, with the loop slow as while data flow
rpd code_low pd 100
rfast code_low fast 100

* PHOTODIODE
iphotodiode 0 in dc 0 ac 1
cphotodiode in 0 250f

* DEVICE UNDER TEST AND ITS LOAD
xdut in outp outn vdd 0 iref b0 b1 b2 b3 b4 b5 half sense_on swap strobe decision pd fast afe
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input

* RESISTOR CHECK
xresistor_check resistor_check 0 0 rppd w=0.5u l=3.8u b=0
icheck 0 resistor_check dc 0 ac 1
btemperature temperature 0 v=temper

* LOOP SHUNT
* Open for every run but the last, which holds M5's gate on 1 F so that the loop
* adds nothing; it changes no DC level.
cshunt xdut.sink 0 1e-18
* The loop is slow here, so its mirror's mode inverters start in their slow
* state. Without this start the operating point failed at ss_cold.
.nodeset v(xdut.xloop.mode_n)={vdd} v(xdut.xloop.slow_sw)={vdd} v(xdut.xloop.fast_sw)=0

* START STATES
.include afe_start.spice

.control
* REPLICA
* The photocurrent has almost no gain to out1r, so the replica's noise there is
* referred to the input through the gain to out1, frequency by frequency. This
* runs first because a run's first noise analysis writes its spectra to noise1.
noise v(xdut.out1r) iphotodiode dec 20 1meg 3g
ac dec 20 1meg 3g
let replica_density = noise1.onoise_spectrum / mag(v(xdut.out1))
let replica_power = 0
let index = 1
while index < length(replica_density)
  let step_hz = real(frequency[index]) - real(frequency[index - 1])
  let replica_power = replica_power + 0.5 * step_hz * (replica_density[index]^2 + replica_density[index - 1]^2)
  let index = index + 1
end
let replica_ua = 1e6 * sqrt(replica_power)
print replica_ua

* INTEGRATED INPUT NOISE
noise v(outp,outn) iphotodiode dec 20 1meg 3g 1
set output_plot = $curplot
let irn_ua = 1e6 * inoise_total
print irn_ua

* INPUT NOISE DENSITY
* The spectra sit in the plot before the totals.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum

* BLOCK SHARES
* frontend and postamp are read as blocks at their own outputs, so that the
* figures hold on an extracted core whose devices are renamed. Each is the noise
* at that node referred to the input through the photocurrent's own gain to it.
noise v(xdut.out1) iphotodiode dec 20 1meg 3g
let signal_stage_ua = 1e6 * inoise_total
print signal_stage_ua
noise v(xdut.out1,xdut.out1r) iphotodiode dec 20 1meg 3g
set frontend_plot = $curplot
let frontend_ua = 1e6 * inoise_total
print frontend_ua
noise v(xdut.pa_p,xdut.pa_n) iphotodiode dec 20 1meg 3g
let through_postamp_ua = 1e6 * inoise_total
let postamp_dac_ua = sqrt(abs(through_postamp_ua^2 - {$frontend_plot}.frontend_ua^2))
let follower_ua = sqrt(abs({$output_plot}.irn_ua^2 - through_postamp_ua^2))
print postamp_dac_ua follower_ua

* POLY RESISTOR NOISE
* No device of the drawn blocks keeps its name, so a bench copy of the nb filter
* resistor shows on its own that rppd makes noise in .noise. Its density is
* held against sqrt(4kTR) at the corner's own resistance and temperature.
noise v(resistor_check) icheck lin 2 10meg 20meg
let rppd_noise_nv = 1e9 * onoise_total / sqrt(10e6)
print rppd_noise_nv
set resistor_noise_plot = $curplot
ac lin 1 10meg 10meg
let rppd_ohm = mag(v(resistor_check))
set resistor_plot = $curplot
op
let kelvin = v(temperature) + 273.15
let rppd_thermal_nv = 1e9 * sqrt(4 * 1.380649e-23 * kelvin * {$resistor_plot}.rppd_ohm)
let rppd_noise_ratio = {$resistor_noise_plot}.rppd_noise_nv / rppd_thermal_nv
print rppd_thermal_nv rppd_noise_ratio

* LOOP SHARE
* The same integrated input noise with the loop's noise shunted at M5's gate
alter cshunt = 1
noise v(outp,outn) iphotodiode dec 20 1meg 3g 1
let shunted_ua = 1e6 * inoise_total
let loop_noise_pct = 100 * ({$output_plot}.irn_ua / shunted_ua - 1)
print shunted_ua loop_noise_pct
.endc
.end
