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

## 3e-4 and trtol, with the modes

With the loop and power-down in the receiver, the trim, trim_dc and system benches ran at 3e-4 for a quarter less time. In the .ci/run of commit 28d7a2f, and in the CI run before it, the trim at ff_cold sample 8 stopped with "Timestep too small" at 555 ns, on a rising clock edge in the middle of the search. That run's deck was repeated with ngspice alone, to 650 ns where only the failure was asked about:

| Deck | Result | ngspice user time (s), to 4.1 us |
|---|---|---|
| reltol 3e-4, 20 ns step limit (as in CI) | timestep too small at 555 ns | |
| reltol 3e-4, 5 ns step limit | timestep too small at 555 ns | |
| reltol 3e-4, itl4 20, to 650 ns | timestep too small at 555 ns | |
| reltol 3e-4, itl4 50, to 650 ns | timestep too small at 555 ns | |
| reltol 1e-4 | code 37, 1.72866 mV after trim, start-up 111.56 ns | 119 |
| reltol 1e-4, xtrtol 7 | code 37, 1.72866 mV, start-up 116.92 ns | 73 |
| reltol 3e-4, xtrtol 7 | code 37, 1.72866 mV, start-up 117.55 ns | 53 |

ngspice cuts trtol from 7 to 1 for the whole circuit when it holds an XSPICE device (here the FSM's d_cosim and its bridges), and `set xtrtol=7` keeps the 7 of every other bench. Over the other 31 samples at reltol 1e-4 with xtrtol 7, against the CI run at 3e-4, every straight, crossed and kept code was the same and every offset after trim agreed within 1 uV, at 71 to 111 s a run. The start-up reading did not hold: at ss_hot it moved from 167.8 to 205.7 ns (sample 4) and from 164.9 to 199.6 ns (sample 3), and at ss_cold three samples went from 300 to near 210 ns. For ss_hot sample 4 alone, to 450 ns with trtol 1, start-up read 167.8 ns at 3e-4, 171.3 ns at 1e-4 and 178.0 ns at 2e-5: the output crosses the edge of its 0.5 mV band at about 0.14 mV a ns, so a few tenths of a millivolt of integration error move the reading by tens of nanoseconds, and trtol 7 leaves more.

The three benches are back at the project's 1e-4.

## trtol by phase in the trim

Start-up is read only up to the reset's release at 400 ns, and nothing after it bears on that reading. The trim deck (benches/trim.sp through benches/trim_control.spice) therefore stops its transient at the first time point after the release (`stop when`), sets `xtrtol=7` and resumes, so start-up runs at trtol 1 and the search and the held setting at 7. The whole trim at the four corners and eight samples (`signoff sim signoff/ponrxtia.toml trim --corner tt,ss_hot,ss_cold,ff_cold --samples 8`, with the clock stopped at 772 ns) was compared with the .ci/run of commit 09821b8 (reltol 1e-4, trtol 1 throughout, clock stopped at 792 ns) over all 32 samples: every start-up reading, offset before trim and code was the same, and every offset after trim agreed within 0.01 uV. A run had 4,630 to 5,020 time points against 8,943 (tt sample 1), and took 74 to 95 s with six runs sharing the machine.

The system bench switches the same way, and stays at trtol 7 to its end (`signoff sim signoff/ponrxtia.toml system` at the four corners, against the same runs with trtol 1 throughout, both with the clock stopped at 772 ns):

| Corner | Bit errors, 10 and 50 uA pp | Wake (ns) | Dark offset (mV) | Eye height at 50 uA pp (mV) | Time points |
|---|---|---|---|---|---|
| tt | 0, 0 / 0, 0 | 158.00 / 158.19 | 0.17976 / 0.17763 | 23.30 / 22.81 | 16037 / 10626 |
| ss_hot | 0, 0 / 0, 0 | 123.91 / 125.60 | 0.63227 / 0.63099 | 25.35 / 24.13 | 15614 / 10305 |
| ss_cold | 0, 0 / 0, 0 | 249.91 / 249.54 | 1.8730 / 1.8706 | 27.83 / 27.73 | 16532 / 10842 |
| ff_cold | 0, 0 / 0, 0 | 164.80 / 163.88 | 0.59753 / 0.59954 | 20.88 / 21.14 | 16235 / 10806 |

(trtol 1 throughout / switched.) The bit errors and the rows' figures hold; the eye heights, which no row judges, read up to 5 % lower at trtol 7, as the eye bench reads them.

Two switches did not serve:

- trim_dc with the switch stopped at tt with "Timestep too small" at 576 ns, in its first search, so it keeps trtol 1 throughout.
- system with a switch to 7 at the release and back to 1 at 4.0 us, before its dark reading, data, power-down and wake: from 14 ns into the 10 uA pp data the run had a quarter of the time points of the plain run, and tt read 1 bit error and a closed eye (-1.93 mV against 4.62 mV). The cause was not found; a small deck resumed twice kept its PWL source's breakpoints.

## trtol 1 again before the loop goes slow

With the loop's mirror changing its topology late in the ramp after fast falls (note "Loop mirror in slow mode", attempt 7), the whole sign-off run of that design stopped the trim at ff_cold sample 8 with "Timestep too small" at 755 ns, the clock edge on which the loop goes slow, at trtol 7. Schematic trim runs of the same design at trtol 7 stopped where the mirror changes topology, at 1.29 to 2.17 us (`signoff sim signoff/ponrxtia.toml trim --schematic --samples 8`, at ff_cold, ss_cold and ss_hot). The trim and system benches now go back to trtol 1 at search_end (740 ns, a clock cycle and a half before the loop goes slow); the system bench returns to 7 at trimmed_from, before its data, as before. Repeated with ngspice alone, the ff_cold deck ran through with the switch at 740 ns and at 700 ns, and the five schematic decks that had stopped at the topology change ran through with a switch at 780 ns. On those five decks, with the loop as it was, a run at trtol 7 to the end had 4,996 to 5,403 time points and one with trtol 1 from 780 ns 5,000 to 5,429, under 1 % more: after the clock stops the 20 ns step limit sets most steps.
