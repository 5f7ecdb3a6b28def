* Surroundings of the data benches: supply, reference, trim code fixed at mid
* scale, the light's average ahead of the data, and the limiting amplifier's
* input. The deck adds the data source between photodiode_bias and in from
* data_start on.

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k

* FIXED CODE
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0

* LOOP SPEED
* The light's average arrives at light_on and the loop runs fast for 80 ns, as the
* FSM holds it for eight cycles after done. The data follow in slow mode once the
* loop has settled from its change of speed, which takes about 2 us.
.param light_on=5n fast_end={light_on+80n} data_start={fast_end+2u} unit_interval=200p amplitude=50u
vfast fast_source 0 pwl(0 {vdd} {fast_end} {vdd} {fast_end+100p} 0)
rfast fast_source fast 100
rpd code_low pd 100

* PHOTODIODE AND LIMITING-AMPLIFIER LOAD
* The preamble carries the data's average until the first bit.
vphotodiode photodiode_bias 0 {vdd}
cphotodiode in photodiode_bias 250f
ipreamble photodiode_bias in pwl(0 0 {light_on} 0 {light_on+1n} {amplitude/2} {data_start} {amplitude/2} {data_start+8p} 0)
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input
.csparam light_on={light_on}
.csparam data_start={data_start}
.csparam unit_interval={unit_interval}
.csparam supply={vdd}

* STEP PACING
* A breakpoint every 10 ps from the first bit holds the data to the steps of at
* most 10 ps that the eye needs, while the dark start, the fast window and the
* loop's settling take steps of up to 5 ns.
vpace pace 0 pulse(0 1 {data_start} 10p 10p 0 20p)
rpace pace 0 1k

xdut in outp outn vdd 0 iref code_low code_low code_low code_low code_low code_high code_low code_low code_low code_low decision pd fast afe

* START STATES
.include afe_start.spice
