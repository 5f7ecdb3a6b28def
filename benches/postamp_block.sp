postamp block: differential gain and bandwidth between its real neighbours
.include ../cells/postamp.spice
.include ../cells/bias.spice
.include ../cells/buffer.spice
.include la_input.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
xbias iref nb pb gb vdd 0 0 bias

* INPUTS
* Each input sits where out1 does: R_D from vdd carrying M1's 0.35 mA, drawn here
* by a copy of M5 from nb, so the pair is biased at the built level at every
* corner. The test signal is a current into each drain node.
xrd_p vdd inp 0 rppd w=2u l=2.35u b=0
xrd_n vdd inn 0 rppd w=2u l=2.35u b=0
xsink_p inp nb 0 0 sg13_lv_nmos w=35u l=0.5u ng=7
xsink_n inn nb 0 0 sg13_lv_nmos w=35u l=0.5u ng=7
iin_p 0 inp dc 0 ac 0.5m
iin_n 0 inn dc 0 ac -0.5m

* DEVICE UNDER TEST AND ITS LOAD
xdut inp inn pa_p pa_n vdd 0 nb postamp
xfollow pa_p pa_n outp outn vdd 0 nb buffer
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input

.control
save v(pa_p) v(pa_n) v(inp) v(inn) v(xdut.tail)
op
let tail_v = v(xdut.tail)
let input_v = v(inp)
let outp_v = v(pa_p)
print tail_v input_v outp_v

ac dec 50 10meg 50g
let gain = mag(v(pa_p) - v(pa_n)) / mag(v(inp) - v(inn))
meas ac postamp_gain find gain at=100meg
let threshold = postamp_gain / sqrt(2)
meas ac bw_hz when gain = threshold fall=1 from=100meg
let postamp_bw_ghz = bw_hz / 1e9
print postamp_gain postamp_bw_ghz
.endc
.end
