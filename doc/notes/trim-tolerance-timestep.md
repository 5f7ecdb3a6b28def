# Trim benches at a looser tolerance

To cut the sign-off's cost, the trim, trim_dc and system benches were first run at a relative tolerance of 1e-3, ten times the project's. At tt the trim's readings moved by under 1 uV and the run took 32 s instead of 57 s.

## Failure

With every leaf drawn, the trim at the crossing ss_fast_passives (ss, 1.14 V, 85 C, fast passives) stopped on sample 2 with "Timestep too small" at 588 ns, in the middle of the search (`signoff sim crossings/crossings.toml trim --corner ss_fast_passives --samples 2`). The same sample at 1e-4 ran through, with start-up 69.5 ns and 0.41 to 0.61 mV after trim over the two samples.

## Fix

The benches keep the project's tolerance of 1e-4. The cost is cut by the step limit of 0.5 ns, which follows the clock rather than a fixed 50 ps, and by starting the clock 35 ns before the reset release.

## Step limit at ss_hot

At ss_hot the comparator's slowest decisions come close to the end of the strobe's 5 ns high phase, so the 0.5 ns step limit was checked there as well. We ran mismatch sample 1 of the trim bench at ss_hot twice from the same deck, once at the bench's 0.5 ns and once at 50 ps (`signoff sim signoff/ponrxtia.toml trim --corner ss_hot --samples 2` wrote the deck, and the parameter trim_step sets the limit). Both runs simulate the extracted leaves. Decision times are read on q from the rising clock edge at the bench's clock source, so they include the clock buffer and the latch clock gate. Only the decisions that change q can be timed.

| Figure | 0.5 ns | 50 ps |
|---|---|---|
| Offset before trim (mV) | 5.06949 | 5.06948 |
| Offset after trim (mV) | 0.558616 | 0.558606 |
| Start-up (ns) | 132.13 | 132.43 |
| Straight code | 34 | 34 |
| Crossed code | 33 | 33 |
| Kept code and half unit | 34, 0 | 34, 0 |
| Decision times on q (ns) | 3.04, 4.03, 4.11, 2.91, 3.93 | 3.05, 4.09, 4.16, 2.91, 3.97 |
| ngspice user time (s) | 89.7 | 159.2 |

The kept setting and the offsets agree within 10 nV. The coarse limit reads the decisions up to 58 ps early, and the latest of them ends about 0.8 ns before the clock falls. The 0.5 ns limit stays. Start-up moves by 0.3 ns, which is within the step.
