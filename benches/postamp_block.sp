postamp block: differential gain and bandwidth between its real neighbours
.include ../cells/postamp.spice
.include ../cells/bias.spice
.include ../cells/buffer.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
xbias iref nb pb gb vdd 0 bias

* INPUTS
* Each input is driven through the frontend's 347 ohm drain resistor at the
* level of out1.
vin_p source_p 0 dc 0.9 ac 0.5
vin_n source_n 0 dc 0.9 ac -0.5
xrsource_p source_p inp 0 rppd w=2u l=2.4u b=0
xrsource_n source_n inn 0 rppd w=2u l=2.4u b=0

* DEVICE UNDER TEST AND ITS LOAD
xdut inp inn pa_p pa_n vdd 0 nb postamp
xfollow pa_p pa_n outp outn vdd 0 nb buffer
cload_p outp 0 100f
cload_n outn 0 100f

.control
save v(pa_p) v(pa_n) v(xdut.tail)
op
let tail_v = v(xdut.tail)
let outp_v = v(pa_p)
print tail_v outp_v

ac dec 50 10meg 50g
let gain = mag(v(pa_p) - v(pa_n))
meas ac postamp_gain find gain at=100meg
let threshold = postamp_gain / sqrt(2)
meas ac bw_hz when gain = threshold fall=1 from=100meg
let postamp_bw_ghz = bw_hz / 1e9
print postamp_gain postamp_bw_ghz
.endc
.end
