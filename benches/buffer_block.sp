buffer block: follower gain and bandwidth from the post-amplifier's loads into the limiting amplifier
.include ../cells/bias.spice
.include ../cells/buffer.spice
.include la_input.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
xbias iref nb pb gb vdd 0 0 bias

* POST-AMPLIFIER OUTPUTS
* Each input hangs on a 160 ohm rppd load from vdd, as in the post-amplifier. A
* sink on nb as large as half the post-amplifier's tail pulls the inputs down to
* the post-amplifier's output level (its drain sits higher than the tail's, which
* makes up for the DAC's share). The signal is a current into the loads, as the
* pair delivers it.
xrload_p vdd inp 0 rppd w=4u l=2.2u b=0
xrload_n vdd inn 0 rppd w=4u l=2.2u b=0
xlevel_p inp nb 0 0 sg13_lv_nmos w=150u l=0.5u ng=30
xlevel_n inn nb 0 0 sg13_lv_nmos w=150u l=0.5u ng=30
idrive_p vdd inp dc 0 ac 1m
idrive_n vdd inn dc 0 ac -1m

* DEVICE UNDER TEST AND ITS LOAD
xdut inp inn outp outn vdd 0 nb buffer
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input

.control
save v(inp) v(inn) v(outp) v(outn)
op
let input_level_mv = 1e3 * v(inp)
let output_level_mv = 1e3 * v(outp)
print input_level_mv output_level_mv

ac dec 50 10meg 100g
let output = mag(v(outp) - v(outn))
let gain = output / mag(v(inp) - v(inn))
meas ac buffer_gain find gain at=100meg
meas ac output_low find output at=100meg
let threshold = output_low / sqrt(2)
meas ac bw_hz when output = threshold fall=1 from=100meg
let buffer_bw_ghz = bw_hz / 1e9
print buffer_gain buffer_bw_ghz
.endc
.end
