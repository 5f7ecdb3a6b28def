# Sign-off CPU cost

The sign-off must stay within 100 CPU-minutes of user time when .ci/run is pinned to two cores. The last such run took 96, and the whole receiver drawn as one macro is expected to add 8 to 20. We measured where the time goes, bench by bench, and cut it without dropping a sample, corner, row or fault and without touching a limit.

## Method

Each bench ran once at tt with `signoff sim signoff/ponrxtia.toml BENCH --corner tt -j 1`, pinned with `taskset` to two cores, and was timed with `/usr/bin/time` (user seconds). The trim and comparator ran with `--samples 2`. Where a figure was compared before and after a change, the run's own deck was also repeated with ngspice alone, which leaves out signoff's set-up of 1 to 3 s a call. Each block configuration was timed as a whole `signoff run` (DRC, LVS, extraction, its row and its fault). The logic bench was timed as `tclsh scripts/logic_bench.tcl`. Every figure is on the extracted leaves, as in CI.

The whole signoff/ponrxtia.toml and the whole .ci/run were not run. The CI total below is therefore scaled from tt. Note that the slow corners cost more than tt (a trim run at ss_cold or ff_cold took about 107 s against 83 s at tt), while the tt-scaled sum of the old benches is 100 CPU-minutes against the 96 that .ci/run printed, so the scaled totals are good to about 5 %.

## Receiver

| Bench | Runs in CI | CPU s a run, before | after | CPU s in CI, before | after |
|---|---|---|---|---|---|
| trim | 4 corners x 8 samples | 88 | 83 | 2816 | 2656 |
| system | 4 corners | 184 | 116 | 736 | 464 |
| comparator | 4 corners x 20 samples, 2 corners x 2 common modes x 20 samples, 8 timed runs | 3.0 | 2.7 | 504 | 454 |
| eye | 4 corners x 2 amplitudes | 44 | 44 | 352 | 352 |
| logic | once, and again under crossed_sum_not_centred | 331 | 132 | 662 | 263 |
| trim_dc | tt | 318 | 299 | 318 | 299 |
| model | 4 corners, and 4 more under booster_load_tenfold | 12 | 12 | 96 | 96 |
| flow | once | 58 | 58 | 58 | 58 |
| dac | tt | 41.5 | 16.2 | 42 | 16 |
| noise | 4 corners | 6.0 | 3.6 | 24 | 14 |
| levels | 4 corners | 5 | 5 | 20 | 20 |
| sense_noise | 4 corners | 3 | 3 | 12 | 12 |
| supply | 4 corners, and 4 more under replica_lowpass_return | 3 | 3 | 24 | 24 |
| ac | 4 corners | 0.6 | 0.6 | 2 | 2 |
| booster | 4 corners | 1 | 1 | 4 | 4 |
| Total | | | | 5670 | 4734 |

## Block configurations

| Configuration | CPU s, before | after |
|---|---|---|
| signoff/comparator.toml | 143 | 143 |
| signoff/trim_dac.toml | 133 | 133 |
| signoff/sense.toml | 18 | 18 |
| signoff/postamp.toml | 18 | 18 |
| signoff/frontend.toml | 16 | 16 |
| signoff/buffer.toml | 11 | 11 |
| signoff/bias.toml | 11 | 11 |

The trim alone is close to half of the sign-off. A trim run has about 8,000 time points at 11 ms each, and about 210 of them fall in every clock cycle, at the two clock edges and at the comparator's decision, where the kit cells switch in tens of picoseconds and the project's relative tolerance of 1e-4 holds the steps near 5 ps. We found no further cut there that keeps the stimulus and the tolerance.

## Cuts

- **Logic bench.** Its 1823 generated instances of the model and the FSM became one model and one FSM that run the cases one after another, and a second pair that runs the five cases at the model's 1 ps step alongside them. The model takes each case's settings through a `restart` task and stands still between cases (`halt`), and its resolution is 1 ps rather than 1 fs. Every case and check is kept, and each set's summary line (cases, failed checks, worst residual, noise measured) is the same as before. The bench takes 130 s clean (`failures = 0`) and 133 s with tests/faults/crossed_sum_not_centred.patch applied to a copy (`failures = 1377`). The model bench's tables came out byte for byte the same at tt.
- **Step limits.** The trim benches (trim, trim_dc) now limit their step to 2 ns rather than 0.5 ns, and the system bench to 2 ns rather than 50 ps. The limit binds only where nothing moves, because the clock edges and the data set their own steps (near 17 ps during the data). See the figures below.
- **Operating points.** The comparator, dac and noise benches go straight to gmin stepping (`.option noopiter`), where every one of their operating points ended anyway. The figures agree to 10 digits. The dac run fell from 41.5 s to 16.2 s and the noise run from 6.0 s to 3.6 s, but a comparator run only by about 10 % (2.3 s to 2.05 s in repeated runs of one offset search), and the comparator's block run showed no change beyond its noise (143 s).
- **Faults.** booster_load_tenfold could name the row bandwidth (ac bench, four runs of about a second) rather than model_pair_q (model bench, four runs of 12 s), and signoff's own fault run of it failed bandwidth at all four corners (1.60 to 1.95 GHz against 3.0 GHz). It stays on model_pair_q, because the specification asks one circuit fault to move a figure of the model, so the 44 s are not saved.

| Figure | Corner | Before | After |
|---|---|---|---|
| system.bit_errors | tt | 0 | 0 |
| system.dark_offset_mv | tt | 0.534313 | 0.5343 |
| system.system_height_mv | tt | 23.3926 | 23.393 |
| trim.startup_ns, worst | ss_cold sample 8 | 166.62 | 166.89 |
| trim.offset_after_mv, worst | ff_cold sample 2 | 1.1046 | 1.10464 |
| trim.offset_before_mv, greatest | ss_cold and ff_cold | 11.271 | 11.271 |
| trim.startup_ns | tt sample 1 | 109.162 | 109.414 |
| trim_dc.setting_error | tt | 0 | 0 |
| trim_dc.second_null_setting | tt | 74.5212 | 74.5211 |

The trim's before column at ss_cold and ff_cold is the CI run of commit 7d03aab, and the after column is `signoff sim signoff/ponrxtia.toml trim --corner ss_cold,ff_cold --samples 8`.

## Tried and not kept

- KLU as the solver made a trim run 23 % slower (108 s against 88 s) with the same figures.
- A sine source that paced the system bench's steps during the data moved the eye by 0.13 mV, and the plain 2 ns limit needs no pacing.

## Expected total

The receiver's benches fall by about 940 CPU-seconds (16 CPU-minutes), so the last 96 CPU-minutes become about 80. That leaves about 20 CPU-minutes for the macro's checks, its rows and its fault, the top of the expected 8 to 20.

## With the modes

Power-down and the loop added the benches identical_bits, sleep, loop_stability and loop_settle, a 600 uA pp run to the eye, and to the system bench a 10 uA pp data run, a power-down under light and a wake. The .ci/run of commit 28d7a2f was expected to exceed the budget, and its trim at reltol 3e-4 stopped at ff_cold sample 8 (doc/notes/trim-tolerance-timestep.md). Three changes, each compared against the plain run at the four corners before it was kept:

- **Clock as two pulse trains.** A clock gated by a B-source kept its edge breakpoints while stopped, at about 2.6 time points a ns. Two PULSE sources of a set number of pulses in series leave none: a trim run at tt went from 17,762 to 9,435 time points with the same codes and offsets.
- **trtol by phase.** ngspice cuts trtol from 7 to 1 for the whole circuit when it holds the FSM's XSPICE devices. The trim and system benches keep 1 up to the reset's release, where the start-up reading ends, and run the rest at 7: a trim run at tt went from 8,943 to 5,017 time points, with the same start-up readings and codes and offsets within 0.01 uV over the 32 samples, and the system bench from about 16,000 to 10,600, with the same bit errors and row figures. trim_dc keeps trtol 1, because with the switch it stopped on timestep too small.
- **Clock stop.** The clock stops one edge after the loop goes slow (772 ns rather than 792 ns): 8,943 to 8,701 time points in the trim at tt, the same figures.

The .ci/run of commit 10eb136, pinned to two cores with nothing else running, took 5670 s of user time (94.5 CPU-minutes). Each bench's time in it, read from its run folders (each ngspice run is one thread, so a run's real time is its CPU time):

| Bench | Runs in CI | CPU s a run at tt | CPU s in CI |
|---|---|---|---|
| trim | 4 corners x 8 samples | 69 to 78 | 2430 |
| system | 4 corners | 114 | 477 |
| trim_dc | tt | 332 | 332 |
| comparator | 168 runs | 2 to 4 | 327 |
| eye | 4 corners x 2 amplitudes (50 and 600 uA pp) | 24 and 40 | 302 |
| model | 4 corners | 46 | 224 |
| logic | once | 171 | 171 |
| flow | once | 151 | 151 |
| identical_bits | 4 corners | 20 | 99 |
| loop_settle | 4 corners | 23 | 92 |
| ac | 4 corners x 2 photodiodes | 8 | 61 |
| loop_stability | 4 corners | 7 | 30 |
| noise | 4 corners | 5 | 29 |
| levels | 4 corners | 7 | 26 |
| dac | tt | 19 | 19 |
| sense_noise | 4 corners | 3 | 14 |
| supply | 4 corners | 3 | 13 |
| sleep | tt | 5 | 5 |
| booster | 4 corners | 1 | 3 |

The model, logic and flow figures are the spans of their folders' file times, which hold set-up and reading as well. The receiver's fault runs took 260 s of real time and the receiver's spec check 2478 s; the other nine configurations, the measurement tests and the layouts took the rest.

## Trim at fast transistors and 85 C

signoff/ff_hot.toml runs the trim over the 8 samples at one more corner (ff, 1.26 V, 85 C). In the .ci/run of commit 06b8224, pinned to two cores, its spec check took 506 s of real time, so about 1000 CPU-seconds. Every bench ran about 1.84 times slower on that machine than in the run of commit 10eb136 (the receiver's spec check 4555 s against 2478 s), and the whole run printed 11426 s of user time. At the earlier speed the configuration costs about 9 CPU-minutes, which takes the sign-off to an estimated 104 to 112 CPU-minutes against the budget of 100. No cut elsewhere offsets it yet.

