ponrxtia sleep: the receiver's supply current and levels while powered down in 1 mA of light
.include ../cells/afe.spice
.include la_input.spice

* SUPPLY, BIAS AND POWER-DOWN
* The reference current follows pd, as the chip's does. The loop runs fast
* through the start, as the FSM holds it before a trim.
.param ramp_end=100n fast_end=250n pd_rise=300n read_from=500n read_to=600n light=1m
vsupply supply 0 pwl(0 0 {ramp_end} {vdd})
rsupply supply vdd 1
ireference vdd iref pwl(0 0 {ramp_end} 100u {pd_rise} 100u {pd_rise+1n} 0)
rreference vdd iref 200k
vpd pd_source 0 pwl(0 0 {pd_rise} 0 {pd_rise+100p} {vdd})
rpd pd_source pd 200
vfast fast_source 0 pwl(0 0 {ramp_end} {vdd} {fast_end} {vdd} {fast_end+100p} 0)
rfast fast_source fast 100

* FIXED CODE
vcode_high code_high 0 pwl(0 0 {ramp_end} {vdd})
vcode_low code_low 0 0

* PHOTODIODE AND LIMITING-AMPLIFIER LOAD
vphotodiode photodiode_bias 0 {vdd}
cphotodiode in photodiode_bias 250f
iphotodiode photodiode_bias in pwl(0 0 {pd_rise} 0 {pd_rise+1n} {light})
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input

xdut in outp outn vdd 0 iref code_low code_low code_low code_low code_low code_high code_low code_low code_low code_low decision pd fast afe

.csparam read_from={read_from}
.csparam read_to={read_to}

.control
save i(vsupply) v(in) v(outp) v(outn) v(xdut.sink)
tran 1n $&read_to 0 2n
meas tran supply_current avg i(vsupply) from=$&read_from to=$&read_to
meas tran in_level avg v(in) from=$&read_from to=$&read_to
meas tran outp_level avg v(outp) from=$&read_from to=$&read_to
meas tran outn_level avg v(outn) from=$&read_from to=$&read_to
meas tran sink_level avg v(xdut.sink) from=$&read_from to=$&read_to
let pd_current_ua = 1e6 * abs(supply_current)
let pd_in_mv = 1e3 * in_level
let pd_outp_mv = 1e3 * outp_level
let pd_outn_mv = 1e3 * outn_level
let pd_sink_mv = 1e3 * sink_level
print pd_current_ua pd_in_mv pd_outp_mv pd_outn_mv pd_sink_mv
.endc
.end
