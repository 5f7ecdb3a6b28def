ponrxtia afe block: transimpedance and bandwidth of the drawn macro into the limiting amplifier's input

.include ../cells/afe.spice
.include la_input.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k

* FIXED CODE
* Mid scale, sense gates open, strobe low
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

* MACRO AND ITS LOAD
xdut in outp outn vdd 0 iref b0 b1 b2 b3 b4 b5 half sense_on swap strobe decision pd fast afe
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input

.control
save v(outp) v(outn)
op

ac dec 50 10meg 20g
let zt = db(mag(v(outp) - v(outn)))
meas ac zt_dbohm find zt at=100meg
let threshold = zt_dbohm - 3
meas ac bw_hz when zt = threshold fall=1 from=100meg
meas ac zt_max max zt
let bw_ghz = bw_hz / 1e9
let peaking_db = zt_max - zt_dbohm
if peaking_db < 0
  let peaking_db = 0
end
print zt_dbohm bw_ghz peaking_db
.endc
.end
