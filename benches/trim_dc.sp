ponrxtia trim_dc: kept DAC setting against the predicted null, two known output offsets
* One run trims three times: dark with nothing added, then with shift and with
* shift2 drawn out of outn, with reset asserted and the current switched on
* before each of those trims. The loop takes the average photocurrent out of the
* input, so light no longer moves the output, and the known offsets are made at
* the output instead. The dark trim gives the balanced offset and the DAC unit,
* and each reading at code 0 with the current on gives that trim's own shift,
* so the null that a shifted trim must keep within one half unit is predicted
* without its own result. At tt, 32 uA (shift2) puts the null near three quarters of
* the way between two codes, where a truncating search keeps the code below;
* measure/trim_dc_post.tcl fails if it no longer lies there. Each trim is read
* before the loop leaves its fast mode, because the rounding is the subject here.
* d_cosim does not survive an ngspice reset, so every case is in one transient.
.include ../cells/afe.spice
.include ../cells/receiver.spice
.include la_input.spice
.include receiver_stimulus.spice

.param shift=20u shift2=32u rearm=720n rearm_release=840n rearm2=1150n rearm2_release=1270n trim_stop=1580n
+ trim_step=2n clock_stop=20u clock_restart=21u clock_stop2=22u
iphotodiode photodiode_bias in 0
ishift outn 0 pwl(0 0 {rearm} 0 {rearm+100p} {shift} {rearm2} {shift} {rearm2+100p} {shift2})
.include trim_control.spice
.end
