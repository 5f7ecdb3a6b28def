ponrxtia sense noise: noise at the comparator inputs with the sense gates closed
.include ../cells/afe.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k

* CODE AT MID SCALE, SENSE CLOSED, STROBE LOW
vlogic_high logic_high 0 {vdd}
vlogic_low logic_low 0 0
rbit0 logic_low b0 100
rbit1 logic_low b1 100
rbit2 logic_low b2 100
rbit3 logic_low b3 100
rbit4 logic_low b4 100
rbit5 logic_high b5 100
rhalf logic_low half 100
rsense logic_high sense_on 100
rswap logic_low swap 100
rstrobe logic_low strobe 100
* Awake, with the loop fast as during a trim
rpd logic_low pd 100
rfast logic_high fast 100

* DARK PHOTODIODE
iphotodiode 0 in dc 0 ac 1
cphotodiode in 0 250f

* DEVICE UNDER TEST AND ITS LOAD
xdut in outp outn vdd 0 iref b0 b1 b2 b3 b4 b5 half sense_on swap strobe decision pd fast afe
cload_p outp 0 100f
cload_n outn 0 100f

.control

* NOISE SAMPLED BY A DECISION
* ngspice's devices are silent in transient, so this integrated noise from
* .noise is the estimate of what each trim decision samples.
noise v(xdut.cmp_p,xdut.cmp_n) iphotodiode dec 20 1meg 10g 1
setplot noise2
let cmp_noise_mv = 1000 * onoise_total
print cmp_noise_mv

* SAME BAND AT THE OUTPUTS
* For comparison, without the low-pass of the sense gates and holding caps
noise v(outp,outn) iphotodiode dec 20 1meg 10g 1
setplot noise4
let output_noise_mv = 1000 * onoise_total
print output_noise_mv
.endc
.end
