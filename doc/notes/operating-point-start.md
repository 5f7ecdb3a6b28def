# Operating points without the transient fallback

The ac, noise and eye benches hold the sense gates open and the strobe low, as during data. Three nodes then have no DC drive of their own: the two hold nodes behind the open gates and the comparator's tail, which its reset leaves between an off tail device and the pair. They sit where leakage puts them (about 0.15 V for the hold nodes and 0.2 V for the tail at tt). The comparator's SR latch has two stable states and one metastable point.

## Failure

At tt the direct Newton solve failed, then gmin stepping and source stepping, and ngspice fell back to a transient operating point, which signoff notes. That solution left the latch at its metastable point (q and qb both at 0.61 V at tt). Gmin stepping alone, where it converged, ended there too, because it starts from a symmetric solution and ignores nodesets.

## Fix

Each of those benches gives the tail and the hold nodes a start at 0 V and qb a start at vdd, and allows the first Newton solve 500 iterations instead of 100. The receiver benches (trim, trim_dc, system) start from a supply of 0 V, so their nodesets are all 0 V.

## Results

One run of each bench at tt with the extracted leaves (`signoff sim signoff/ponrxtia.toml BENCH --corner tt`) converged with no stepping and no fallback. An op of the same decks placed the nodes as the levels bench does at 300 ns after the ramp, with q at 0 V and qb at vdd.

| Node (V) | ac | noise | eye | levels |
|---|---|---|---|---|
| out1 | 1.06389 | 1.06389 | 1.06389 | 1.06382 |
| pa_p | 0.90813 | 0.90813 | 0.90813 | 0.90806 |
| outp | 0.38387 | 0.38387 | 0.38387 | 0.38380 |

The trim bench had no fallback at tt before the change (5 mismatch samples) and none at ss_hot after it (2 samples). Its output common mode at ss_hot, sample 1, reads 0.3055 V at 300 ns with code 0, against 0.3068 V in the levels bench at code 32 without mismatch.

ac and noise were also run at ss_hot, ss_cold and ff_cold, and no run fell back. Their figures equal those of the last sign-off run. At ff_cold the direct solve still fails with the comparator removed, so the cause there lies in the signal path. ngspice then converges by gmin or source stepping and the latch ends metastable. The latch is off the signal path and no row reads it in these benches.
