ponrxtia trim_dc: kept code against the rounding rule, two known DC photocurrents
* One run trims three times: dark, then with 20 uA, then with 23 uA, with reset
* asserted and the light switched on before each lit trim. The dark trim gives
* the balanced offset and the DAC unit, and each reading at code 0 with light adds
* that current times the DC transimpedance, so the code a lit trim must keep is
* predicted without its own result. At tt, 23 uA puts the rounding position near
* three quarters of the way between two codes, where a truncating search keeps
* the code below; measure/trim_dc_post.tcl fails if it no longer lies there.
* d_cosim does not survive an ngspice reset, so every case is in one transient.
.include ../cells/afe.spice
.include ../cells/receiver.spice
.include la_input.spice
.include receiver_stimulus.spice

.param light=20u light2=23u rearm=580n rearm_release=700n rearm2=860n rearm2_release=980n
iphotodiode photodiode_bias in pwl(0 0 {rearm} 0 {rearm+100p} {light} {rearm2} {light} {rearm2+100p} {light2})
.csparam rearm={rearm}
.csparam rearm_release={rearm_release}
.csparam rearm2={rearm2}
.csparam rearm2_release={rearm2_release}

.control
save v(outp) v(outn) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.half) v(done)
tran 50p 1130n
let diff = v(outp) - v(outn)
let code5 = v(xdut.code5)
let code4 = v(xdut.code4)
let code3 = v(xdut.code3)
let code2 = v(xdut.code2)
let code1 = v(xdut.code1)
let code0 = v(xdut.code0)
let half = v(xdut.half)
let done = v(done)
set wr_singlescale
set wr_vecnames
wrdata trim_dc.txt diff code5 code4 code3 code2 code1 code0 half done
print ramp_end reset_release rearm rearm_release rearm2 rearm2_release supply
.endc
.end
