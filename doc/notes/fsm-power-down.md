# FSM power-down and loop speed

sar_fsm takes pd through a two-flop synchroniser of its own, cleared by rst_n like the release synchroniser, so the state machine only sees the synchronised level (asleep below). While asleep is high the state, code, half, swap and done hold, and sense and strobe_en are forced low by gates after their flops. A strobe enabled on the edge that brings asleep high is therefore cut before the clock gate's latch can pass it.

When asleep falls, done decides what follows:

- done high (an ordinary wake): the setting and done are kept and no trim runs.
- done low (a trim that pd interrupted, or a reset released while pd was high): a wake delay of WAKE_CYCLES is counted on clk, and then a whole new trim runs from START with swap cleared. done stays low until that trim ends.

fast is a flop, high in reset, through the trim and any wake delay, and while asleep with done low. It falls FAST_DONE_CYCLES after done rises. Through an ordinary sleep and wake it stays low: the loop keeps its integrator, and each fall of fast moves the loop's output for about a microsecond while its currents ramp down (doc/notes/loop-fast-mode.md), which the 500 ns wake could not absorb.

## Timing

Edges are counted on clk. A pd change between edges n and n + 1 is synchronised on edge n + 2, and the state acts on it from edge n + 3. The trim's own timing from the release of rst_n is unchanged (START on the third edge, done 25 edges after START).

| Event | Edge |
|---|---|
| asleep rises or falls | second edge after pd changes |
| sense and strobe_en low | the edge on which asleep rises |
| fast high | the edge after asleep rises, when done is low |
| START of the new trim | 64 edges after asleep falls |
| done of the new trim | 89 edges after asleep falls |
| fast low after done | 8 edges after done rises |
| fast low in an ordinary sleep | the edge after asleep rises, and it stays low after the wake |

| Parameter | Value | Reason |
|---|---|---|
| WAKE_CYCLES | 64 | 640 ns at 100 MHz covers the front end's 500 ns wake |
| FAST_DONE_CYCLES | 8 | 5 to 10 time constants of the loop's fast corner (10 to 20 MHz) |

## Limits of the scheme

- The synchroniser is cleared in reset, so pd must still be high on the first clk edge after the release of rst_n to be seen. A pd that falls between the release and that edge, or shortly before the release, starts the trim without a wake delay on a front end that may still be settling. The power manager should hold rst_n low for the wake time after pd falls, or release rst_n with pd still high.
- A reset asserted during a wake delay clears it, with the same consequence.
- sense may glitch high for a gate delay on the edge that brings asleep high, if START runs on that edge. The front end is already powered down then.

## Verification

The logic bench's group 2 (tb/power_case.sv) runs pd in every state of the FSM and within the reset synchroniser, reset released in power-down, pd with reset, the clock stopped while pd falls, and ordinary wakes. The model's output sits at PD_OUT_V (-40 mV) in power-down and comes back with WAKE_TAU_S (100 ns), and every case checks the cycle counts above and the new trim's code. With WAKE_CYCLES set to 4 in a copy of the RTL, 36 cases kept a wrong code and failed, which shows that the bench sees a trim started too early.
