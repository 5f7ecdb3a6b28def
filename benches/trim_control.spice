.control
save v(outp) v(outn) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.half) v(xdut.swap) v(xdut.decision) v(xdut.fast) v(done)
tran 50p $&trim_stop 0 $&trim_step
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let code5 = v(xdut.code5)
let code4 = v(xdut.code4)
let code3 = v(xdut.code3)
let code2 = v(xdut.code2)
let code1 = v(xdut.code1)
let code0 = v(xdut.code0)
let half = v(xdut.half)
let swap = v(xdut.swap)
let decision = v(xdut.decision)
let done = v(done)
let fast = v(xdut.fast)
set wr_singlescale
set wr_vecnames
wrdata trim.txt diff common code5 code4 code3 code2 code1 code0 half swap decision fast done
print ramp_end reset_release rearm rearm_release rearm2 rearm2_release supply
.endc
