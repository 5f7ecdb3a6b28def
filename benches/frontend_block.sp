ponrxtia frontend block: transimpedance of the input stage to out1 with its real neighbours

.include ../cells/bias.spice
.include ../cells/postamp.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
vpower_down pd 0 0
xbias iref nb pb gb vdd 0 pd bias

* PHOTODIODE
iphotodiode 0 in dc 0 ac 1
cphotodiode in 0 250f

* BLOCK AND ITS LOAD
* The photocurrent loop holds sink near nb, so the bench ties the two.
xdut in out outr vdd 0 nb gb nb pd frontend
xload out outr load_p load_n vdd 0 nb postamp

.control
save v(out) v(outr)
op
print v(out) v(outr)

ac dec 100 10meg 50g
let zt = mag(v(out))
meas ac zt_100meg find zt at=100meg
let zt_dbohm = 20 * log10(zt_100meg)
let zt_edge = zt_100meg / sqrt(2)
meas ac bw_hz when zt = zt_edge fall=last
let bw_ghz = bw_hz / 1e9
print zt_dbohm bw_ghz
.endc
.end
