* SUPPLY RAMP AND REFERENCE CURRENT
* The reference current follows the supply ramp through its own 200 kohm, and
* stops while pd is high, as the chip's reference does. Every figure is read
* after the ramp.
.param ramp_end=100n clock_start=385n reset_release=400n rearm=10u rearm_release=11u rearm2=12u rearm2_release=13u
+ trim_stop=4.1u trim_step=20n pd_rise=1 pd_fall=2 clock_stop=772n clock_restart=1 clock_stop2=2 search_trtol=1
+ search_end=740n
vsupply supply 0 pwl(0 0 {ramp_end} {vdd})
rsupply supply vdd 1
ireference vdd iref pwl(0 0 {ramp_end} 100u {pd_rise} 100u {pd_rise+1n} 0 {pd_fall} 0 {pd_fall+1n} 100u)
rreference vdd iref 200k

* POWER-DOWN
* Low unless a deck moves pd_rise and pd_fall into its run
vpd pd_source 0 pwl(0 0 {pd_rise} 0 {pd_rise+100p} {vdd} {pd_fall} {vdd} {pd_fall+100p} 0)
rpd pd_source pd 200

* CLOCK AND RESET
* 100 MHz with 50 ps edges; rising edges at 5 ns past each 10 ns, so the reset
* release at 400 ns sits half a cycle from either edge. The clock starts two
* rising edges before the release: every edge costs the transient small steps,
* and the FSM waits in reset until then. A bench that trims more than once asserts reset
* again at rearm and rearm2, and releases it at rearm_release and rearm2_release.
* rst_n starts with a 1 ns pulse: Icarus clears the FSM only on a falling edge,
* where the chip's power-on reset clears it by level, and the loop must run fast
* from the start.
* The clock stops in a low phase at clock_stop, once the loop has gone slow
* (on the rising edge at 755 ns, which every corner shares) and one more edge,
* and a deck may run it again from clock_restart to clock_stop2: the FSM holds
* its setting without it, and the loop needs about 3 us to settle after the
* change of speed, which would cost the transient 300 cycles of clock edges.
* Two pulse trains of a set number of pulses, in series, make the clock, so no
* edge source stays behind while it is stopped: each edge is a breakpoint that
* restarts the step small, and a source gated off still cost a stopped clock
* about 2.6 time points a ns. The second train starts on the first's grid.
* benches/trim_control.spice runs to trim_stop with steps of at most trim_step.
* The limit binds only while nothing moves (after the ramp, between clock edges
* and after the clock stops).
.param clock_pulses={floor((clock_stop - clock_start) / 10n) + 1}
.param clock_again={clock_start + ceil((clock_restart - clock_start) / 10n) * 10n}
.param clock_again_pulses={floor((clock_stop2 - clock_again) / 10n) + 1}
vclock clock_first 0 pulse(0 {vdd} {clock_start} 50p 50p 4.95n 10n {clock_pulses})
vclock_again clock_source clock_first pulse(0 {vdd} {clock_again} 50p 50p 4.95n 10n {clock_again_pulses})
rclock clock_source clock_in 200
xclock clk clock_in vdd 0 sg13g2_buf_2
vreset reset_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {reset_release} 0 {reset_release+100p} {vdd} {rearm} {vdd} {rearm+100p} 0
+ {rearm_release} 0 {rearm_release+100p} {vdd} {rearm2} {vdd} {rearm2+100p} 0 {rearm2_release} 0
+ {rearm2_release+100p} {vdd})
rreset reset_source rst_n 200

* PHOTODIODE AND LIMITING-AMPLIFIER LOAD
* The deck adds the photocurrent between photodiode_bias and in.
cphotodiode in photodiode_bias 250f
vphotodiode photodiode_bias 0 {vdd}
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input

xdut in outp outn vdd 0 iref clk rst_n pd done receiver

* TOLERANCE
* The project's reltol of 1e-4 (doc/notes/trim-tolerance-timestep.md): 3e-4
* stopped the trim at ff_cold sample 8 on timestep too small at a clock edge,
* and 1e-3 a crossing before it. ngspice cuts trtol from 7 to 1 for the FSM's
* d_cosim. After the start-up reading, system.sp takes it back to 7 in its own
* control section, and trim.sp through search_trtol in trim_control.spice,
* which trim_dc shares with the default of 1.

* START STATES
* The run starts with the supply at 0 V, where the SR latch, the comparator's
* tail and the hold nodes behind the open sense gates have no drive, so they
* start from 0 V too.
.nodeset v(xdut.xafe.xcomp.qb)=0 v(xdut.decision)=0 v(xdut.xafe.xcomp.tail)=0 v(xdut.xafe.cmp_p)=0 v(xdut.xafe.cmp_n)=0
.csparam ramp_end={ramp_end}
.csparam reset_release={reset_release}
.csparam search_end={search_end}
.csparam search_trtol={search_trtol}
.csparam rearm={rearm}
.csparam rearm_release={rearm_release}
.csparam rearm2={rearm2}
.csparam rearm2_release={rearm2_release}
.csparam trim_stop={trim_stop}
.csparam trim_step={trim_step}
.csparam supply={vdd}
.csparam pd_rise={pd_rise}
.csparam pd_fall={pd_fall}
