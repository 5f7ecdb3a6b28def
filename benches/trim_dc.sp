ponrxtia trim_dc: kept DAC setting against the predicted null, two known DC photocurrents
* One run trims three times: dark, then with 20 uA, then with 23 uA, with reset
* asserted and the light switched on before each lit trim. The dark trim gives
* the balanced offset and the DAC unit, and each reading at code 0 with light adds
* that current times the DC transimpedance, so the null that a lit trim must
* keep within one half unit is predicted without its own result. At tt, 23 uA
* puts the null near three quarters of the way between two codes, where a
* truncating search keeps the code below; measure/trim_dc_post.tcl fails if it
* no longer lies there.
* d_cosim does not survive an ngspice reset, so every case is in one transient.
.include ../cells/afe.spice
.include ../cells/receiver.spice
.include la_input.spice
.include receiver_stimulus.spice

.param light=20u light2=23u rearm=720n rearm_release=840n rearm2=1150n rearm2_release=1270n trim_stop=1580n
iphotodiode photodiode_bias in pwl(0 0 {rearm} 0 {rearm+100p} {light} {rearm2} {light} {rearm2+100p} {light2})
.include trim_control.spice
.end
