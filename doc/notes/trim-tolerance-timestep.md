# Trim benches at a looser tolerance

To cut the sign-off's cost, the trim, trim_dc and system benches were first run at a relative tolerance of 1e-3, ten times the project's. At tt the trim's readings moved by under 1 uV and the run took 32 s instead of 57 s.

## Failure

With every leaf drawn, the trim at the crossing ss_fast_passives (ss, 1.14 V, 85 C, fast passives) stopped on sample 2 with "Timestep too small" at 588 ns, in the middle of the search (`signoff sim crossings/crossings.toml trim --corner ss_fast_passives --samples 2`). The same sample at 1e-4 ran through, with start-up 69.5 ns and 0.41 to 0.61 mV after trim over the two samples.

## Fix

The benches keep the project's tolerance of 1e-4. The cost is cut by the step limit of 0.5 ns, which follows the clock rather than a fixed 50 ps, and by starting the clock 35 ns before the reset release.
