# Model bench with the photocurrent loop

With the loop's third cut in the macro the model bench failed three ways. Runs: `signoff sim signoff/ponrxtia.toml model` at the four corners on the whole extracted macro.

| Failure | Corners | Cause | Fix |
|---|---|---|---|
| "the output stays within 5.0 mV up to 0.002 A, the end of the sweep" | tt | The loop, fast, holds the output within 5 mV to about 3 mA at tt, beyond the 2 mA sweep | The range sweep runs to 8 mA |
| Operating point with every DAC bit high: gmin and source stepping and the transient fallback all failed | ss_cold, ff_cold | The integrator holds M5's gate with a gain of thousands, so a solve that starts far from its level finds no way in | `.nodeset v(xdut.sink)=0.45` and 500 iterations for the first solve in the model's deck |
| The wake fit: 8 % of the step left where the final level is read (ss_hot), and too few samples on the return (ss_cold, ff_cold) | ss_hot, ss_cold, ff_cold | The wake ran 1 us with the loop fast, while the FSM keeps the loop slow through an ordinary wake; slow, the front end returns within a few ns at some corners, between the 1 ns steps | The wake runs with the loop slow for 3 us, interpolated on to a 0.1 ns grid |

After the fixes: model_bandwidth 3.9 to 5.2 %, model_pair_q 0.80 to 0.81, loop_range_ua 1242 to 6829 with the loop fast, wake_tau_ns 0.28 to 8.7.

The fast-mode operating point before the wake transient also failed at ss_cold once, in a run that kept the loop fast for the wake; with the loop slow it converges.
