ponrxtia power-down: supply current with 1 mA of light, and the wake of frontend and bias
.include ../cells/bias.spice
.include ../cells/postamp.spice

* SUPPLY, POWER-DOWN AND REFERENCE
* The reference source follows pd, as the chip's will. Its 200 kohm stays.
vsupply supply 0 {vdd}
rsupply supply vdd 1
vpower_down pd 0 pwl(0 0 300n 0 300.1n {vdd} 1500n {vdd} 1500.1n 0)
ireference vdd iref pwl(0 100u 300n 100u 300.1n 0 1500n 0 1500.1n 100u)
rreference vdd iref 200k
xbias iref nb pb gb vdd 0 pd bias

* PHOTODIODE
* 1 mA of light while powered down, dark before and at the wake
iphotodiode 0 in pwl(0 0 400n 0 401n 1m 1300n 1m 1301n 0)
cphotodiode in 0 250f

* BLOCK AND ITS LOAD
* sink stands on nb, where the photocurrent loop holds it in the receiver; here
* it falls to vss with nb in power-down.
xdut in out outr vdd 0 nb gb nb pd frontend
xload out outr load_p load_n vdd 0 nb postamp

.control
save i(vsupply) v(in) v(load_p) v(load_n)
tran 0.1n 2500n 0 1n
let supply_ua = -1e6 * i(vsupply)
let difference_mv = 1e3 * (v(load_p) - v(load_n))

* POWER-DOWN CURRENT
meas tran awake_ua find supply_ua at=280n
meas tran power_down_ua find supply_ua at=1250n
meas tran clamped_v find v(in) at=1250n

* WAKE
* From pd falling until the post-amplifier's dark output stays within 1 mV of
* its level before power-down. An output that never left the band woke at once;
* one still outside it at the end has no wake time, and wake_ns is not printed.
meas tran dark_mv find difference_mv at=280n
let wake_error_mv = abs(difference_mv - dark_mv)
meas tran peak_error_mv max wake_error_mv from=1500n to=2500n
meas tran end_error_mv avg wake_error_mv from=2490n to=2500n
print awake_ua power_down_ua clamped_v peak_error_mv end_error_mv
if peak_error_mv < 1
  let wake_ns = 0
  print wake_ns
else
  if end_error_mv < 1
    meas tran wake_end when wake_error_mv = 1 cross=last
    let wake_ns = (wake_end - 1500n) * 1e9
    print wake_ns
  end
end
.endc
.end
