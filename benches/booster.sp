ponrxtia booster: input stage alone, input-pair Q, f0 and loop gain

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
xbias iref nb pb gb vdd 0 0 bias

* PHOTODIODE
iphotodiode 0 in dc 0 ac 1
cphotodiode in 0 250f

* OUT TEST CURRENT
* Off during the input sweep. The stage's response to a current at out is out's
* own impedance, which divides out of the response to the photocurrent.
iprobe_out 0 out dc 0 ac 0

* STAGE AND ITS LOAD
* The post-amplifier's other input is held at out's own DC level through a
* long RC, so that out sees the pair's input capacitance as in the receiver.
* The replica's filtered output is left open. M5's gate sits on nb, where the
* loop holds it in the dark.
xdut in out outr vdd 0 nb gb nb 0 frontend
rhold out reference 1meg
chold reference 0 1u
xload out reference load_p load_n vdd 0 nb postamp
xwire_out out 0 cparasitic c=30f  ; as on out1 in afe

.control
op

* LOOP GAIN AND INPUT RESISTANCE
ac lin 1 100meg 100meg
let booster_gain = abs(mag(v(xdut.bst)) / mag(v(xdut.g2)))
let booster_rin_ohm = abs(mag(v(in)))
print booster_gain booster_rin_ohm

* INPUT PAIR
* The current that M1 delivers to out, per ampere of photocurrent, is the ratio of
* out's response to the photocurrent and to a test current at out itself. Its
* magnitude normalised at 100 MHz is fitted as a second-order low-pass: f0 is where
* it lags by 90 degrees and Q is its magnitude there.
ac dec 200 100meg 50g
set input_plot = $curplot
alter iphotodiode acmag = 0
alter iprobe_out acmag = 1
ac dec 200 100meg 50g
let h = {$input_plot}.v(out) / v(out)
let h = h / h[0]
let h_phase = 180 / pi * cph(h)
let h_mag = mag(h)
meas ac f0_hz when h_phase = -90
meas ac booster_q find h_mag when h_phase = -90
let booster_f0_ghz = f0_hz / 1e9
print booster_f0_ghz booster_q
.endc
.end
