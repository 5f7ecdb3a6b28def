# Start-up with the photocurrent loop: still missed at ss_cold

Row startup (settling after the supply ramp, before reset is released, at most 200 ns) held 164 ns at its worst before the modes. With the loop it is missed at ss_cold: at the project's reltol of 1e-4 every one of the eight samples reads the whole 300 ns window (at 3e-4, which the trim used for a while, one read 209 ns).

## Cause

Runs: the trim bench at ss_cold, sample 1, extracted macro, with M5's gate, M1's gate, bst and in saved (a copy of the run's deck ending at 420 ns).

- M5's gate is now the loop's 15 pF integrator, which starts at vss. Until the loop's transconductor has slewed it to about 0.5 V (from about 90 to 230 ns, near 3.6 mV/ns), M5 carries too little current and in rises to 0.63 V.
- When M5's current returns, in falls by about 240 mV within 80 ns. That step passes M2's 1 pF gate coupling and M1's 0.6 pF gate coupling, and the booster's nodes ring back for about 200 ns: bst swings from 521 to 332 mV and back to 367 mV, M1's gate from 1182 to 1091 mV and back to 1140 mV, and the replica's couplings likewise, out of step with them.
- out1 - out1r follows by 1 to 2 mV, and the output still moves by 0.3 to 0.45 mV in the last 50 ns before the release. The row's reading then gives the whole 300 ns window, because the output has not reached its final level.

Before the loop M5's gate was nb, which rises with the supply, and none of this happened.

## Attempts

Each was run on the schematic at ss_cold, sample 1, from a copy of the trim deck to 420 ns with a 5 ns step limit (the run's own last-50-ns drift check applied), and attempt 2 also as the whole trim bench at the four corners, two samples each.

| Attempt | Result |
|---|---|
| 1. The integrator returned to nb, so that M5's gate rises with nb | drift 0.25 mV in the last 50 ns: still the whole window |
| 2. Fast currents doubled (tail, PMOS sources and cascode bias sinks 30 um, switches 8 um) | 163 ns in the short deck, but the whole trim bench read 300 ns at ss_cold for both samples (drift 0.33 mV), and the offset after trim, read after the change to slow, rose to 3.3 and 4.3 mV at ss_hot |
| 3. Fast sinks doubled, switches kept at 4 um | drift 0.26 mV: the whole window |
| 4. M5 split, 15 of its 35 um on nb and 20 um on the loop | drift 0.29 mV: the whole window |

## Next

The integrator must start at M5's working gate voltage rather than at vss: a switch from sink to nb closed while the FSM is in reset (a new output of the FSM through the macro), or the integrator returned to nb with the loop run fast for a set time after each wake, which the plan asks for in any case. The row stands in signoff/pending.
