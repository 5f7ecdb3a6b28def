ponrxtia eye: PRBS7 at 5 Gb/s, 50 uA pp unless amplitude is set, trim code fixed at mid scale
.include ../cells/afe.spice
.include la_input.spice
.include prbs7_source.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k

* FIXED CODE
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0

* PHOTODIODE AND LIMITING-AMPLIFIER LOAD
.param data_start=10n unit_interval=200p amplitude=50u
vphotodiode photodiode_bias 0 {vdd}
cphotodiode in photodiode_bias 250f
xphotodiode photodiode_bias in prbs7_source ipp={amplitude} start={data_start} ui={unit_interval} edge=8p
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input
.csparam data_start={data_start}
.csparam unit_interval={unit_interval}
.csparam supply={vdd}

xdut in outp outn vdd 0 iref code_low code_low code_low code_low code_low code_high code_low code_low code_low code_low decision afe

* START STATES
.include afe_start.spice

.control
save v(outp) v(outn) i(vsupply)
* Steps of at most 10 ps: against 5 ps the eye moved by 0.25 % at tt, in 60 % of the time.
tran 5p 62n 0 10p
meas tran supply_current avg i(vsupply) from=35.4n to=60.8n
let power_mw = abs(supply_current) * supply * 1e3
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.txt diff
print power_mw data_start unit_interval
.endc
.end
