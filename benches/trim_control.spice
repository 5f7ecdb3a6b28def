.control
save v(outp) v(outn) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.half) v(done)
* A 2 ns step limit binds only while nothing moves (after the ramp and between
* clock edges). Against 0.5 ns, trim sample 1 at tt took 5 % less time, its
* offsets moved by under 1 uV and its start-up by 0.25 ns.
tran 50p $&trim_stop 0 2n
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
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
wrdata trim.txt diff common code5 code4 code3 code2 code1 code0 half done
print ramp_end reset_release rearm rearm_release rearm2 rearm2_release supply
.endc
