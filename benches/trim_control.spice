.control
save v(outp) v(outn) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.half) v(xdut.swap) v(xdut.decision) v(xdut.fast) v(done)
* TOLERANCE BY PHASE
* ngspice sets trtol to 1 for the FSM's XSPICE devices. Start-up, read from the
* ramp's end to the reset's release, keeps it: its 0.5 mV band is crossed at
* about 0.14 mV a ns, so trtol 7 moved the reading by up to 38 ns. A deck that
* sets search_trtol to 7 runs the search at trtol 7 from the release on, as
* every bench without XSPICE devices runs: in the trim, the codes and offsets
* stayed within 0.01 uV over the 32 samples for about 40 % fewer time points
* (doc/notes/trim-tolerance-timestep.md). trtol is back at 1 from search_end, a
* clock cycle and a half before the loop goes slow: at trtol 7, runs stopped on
* timestep too small on that edge and where the loop's mirror changes its
* topology later in the ramp. After the clock stops, the 20 ns step limit sets
* most steps, so this costs under 1 % more time points.
if search_trtol > 1.5
  stop when time > $&reset_release
end
tran 50p $&trim_stop 0 $&trim_step
if search_trtol > 1.5
  set xtrtol=7
  delete all
  stop when time > $&search_end
  resume
  set xtrtol=1
  delete all
  resume
end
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
