ponrxtia supply: differential output per volt of supply ripple, photodiode dark
.include ../cells/afe.spice
.include la_input.spice

* SUPPLY AND BIAS
* The ripple is applied at the bench's own source and read at vdd, behind its 1 ohm.
vsupply supply 0 dc {vdd} ac 1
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

* PHOTODIODE, DARK
iphotodiode 0 in dc 0
cphotodiode in 0 250f

* DEVICE UNDER TEST AND ITS LOAD
xdut in outp outn vdd 0 iref b0 b1 b2 b3 b4 b5 half sense_on swap strobe decision pd fast afe
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input

.include afe_start.spice

.control
save v(outp) v(outn) v(vdd)
ac dec 50 1meg 1g
let rejection = db(mag((v(outp) - v(outn)) / v(vdd)))
let supply_rejection_db = vecmax(rejection)
let index = 0
let worst_mhz = 0
while index < length(rejection)
  if rejection[index] >= supply_rejection_db
    let worst_mhz = real(frequency[index]) / 1e6
  end
  let index = index + 1
end
meas ac rejection_10mhz_db find rejection at=10meg
meas ac rejection_100mhz_db find rejection at=100meg
meas ac rejection_1ghz_db find rejection at=1g

* RIPPLE CHECK
* A low figure also comes from a supply that never reached the outputs, so the
* row's figure is printed only if the common mode at the outputs carries the ripple.
let common_mode = mag((v(outp) + v(outn)) / 2 / v(vdd))
meas ac common_mode_10mhz find common_mode at=10meg
print common_mode_10mhz worst_mhz rejection_10mhz_db rejection_100mhz_db rejection_1ghz_db
if common_mode_10mhz > 0.1
  print supply_rejection_db
end
.endc
.end
