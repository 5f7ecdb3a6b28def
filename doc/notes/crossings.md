# Crossings

The sign-off corners move process, supply, temperature and passives together. We ran each block's shortest bench once at the crossings that the specification's ranges also allow, with `make crossings` (crossings/crossings.toml, five corners, no mismatch samples, run folders under build/crossings). The run used the drawn core: frontend and postamp from their extracted layouts, the other blocks from their schematics, at the sizes of commit "Drawn frontend in every bench" and after. The slow-and-cold corner at 1.14 V is ss_cold, which CI runs; its 1.26 V twin is here.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_fast_passives | ss | 1.14 V | 85 C | bcs |
| ff_slow_passives | ff | 1.26 V | -40 C | wcs |
| ff_hot_low | ff | 1.14 V | 85 C | bcs |
| ss_hot_high | ss | 1.26 V | 85 C | wcs |
| ss_cold_high | ss | 1.26 V | -40 C | wcs |

## Results

This table is from that first run. The last two sections give the trim over mismatch samples and the benches with every leaf drawn.

| Figure (bench) | ss_fast_passives | ff_slow_passives | ff_hot_low | ss_hot_high | ss_cold_high | Limit |
|---|---|---|---|---|---|---|
| Transimpedance, dBohm (ac) | 51.35 | 55.90 | 51.63 | 54.54 | 55.72 | at least 50 |
| Bandwidth, GHz (ac) | 3.53 | 3.56 | 3.55 | 3.30 | 3.63 | at least 3.0 |
| Peaking, dB (ac) | 0.21 | 0.28 | 0.16 | 0.19 | 0.27 | at most 3 |
| Input noise, uA (noise) | 0.89 | 0.65 | 0.88 | 0.80 | 0.65 | at most 1.5 |
| Booster Q (booster) | 0.84 | 0.97 | 0.83 | 0.90 | 0.99 | at most 1.3 |
| Supply rejection, dB (supply) | -26.7 | -28.6 | -26.8 | -27.7 | -28.2 | at most -20 |
| Output common mode, mV (levels) | 345 | 412 | 418 | 399 | 350 | 250 to 500 |
| M1 margin, mV (levels) | 336 | 304 | 224 | 328 | 415 | at least 0 |
| M5 margin, mV (levels) | 289 | 480 | 376 | 387 | 397 | at least 0 |
| Post-amplifier tail margin, mV (levels) | 99 | 275 | 176 | 176 | 206 | at least 50 |
| Follower sink margin, mV (levels) | 128 | 255 | 199 | 181 | 194 | at least 0 |
| DAC step, mV (dac) | 1.73 | 2.48 | 1.89 | 2.20 | 2.24 | 1.9 to 2.1 at tt |
| DAC range, mV (dac) | 54.5 | 78.0 | 59.6 | 69.2 | 70.7 | at least 63 at tt |
| Start-up, ns (trim) | 39 | 142 | 60 | 131 | 161 | at most 200 |
| Offset after trim, mV (trim) | 0.45 | 0.65 | 0.49 | 0.57 | 0.59 | at most 5 |
| Comparator decision at 0.25 / 0.45 V, ns (comparator) | 4.12 / 4.02 | 2.28 / 2.15 | 3.40 / 3.28 | 3.47 / 3.24 | 2.70 / 2.55 | at most 5 |

Every row that the specification holds at every corner is met at every crossing, and so is every project row except the two cases below.

## Cases outside the rows

- The DAC's step and range follow the post-amplifier's rppd loads, so at ss_fast_passives the step is 1.73 mV and the range 54.5 mV, and at ff_slow_passives 2.48 mV and 78.0 mV. The specification gives both as nominal values, and the locked rows judge them at tt alone. What they serve still holds at every crossing, since the trim ends 0.45 to 0.65 mV from zero. A range of 54.5 mV covers the untrimmed offsets of the sign-off's mismatch samples (-7.8 to 12.7 mV over the four corners) more than four times over. No mend was made.
- At ss_fast_passives (ss, 1.14 V, 85 C) the comparator does not resolve at a common mode of 0.5 V, as at ss_hot: its PMOS pair has too little headroom there. The outputs sit at 0.35 V at that crossing and at 0.31 V at ss_hot, so 0.5 V is never reached at 1.14 V. The row comparator_decision_low_supply holds 0.25 to 0.45 V at 1.14 V, and the comparator decides within 4.12 ns over that range at every crossing.

The run's own printout flags comparator_decision as not measured at ss_fast_passives for that reason, and dac_step and dac_range as missed at the crossings.

After the FSM gained its crossed second search, the trim bench alone was run again at the five crossings (`signoff sim crossings/crossings.toml trim --samples 0` on commit ef455d9). Start-up and the offset after trim came out as in the table above, to the figures shown (39, 142, 60, 131 and 161 ns; 0.45, 0.65, 0.49, 0.57 and 0.59 mV), because without mismatch both searches keep code 31. The other benches were not run again.

## Trim over the mismatch samples

The trim was run again at the five crossings with the 8 fixed-seed mismatch samples that the sign-off uses (`make crossings`, second step: `signoff sim crossings/crossings.toml trim --corner ... --samples 8`), on the receiver with every leaf drawn and extracted, at the commit "Trim benches back at the project's reltol of 1e-4". Both searches now meet real offsets, so the kept codes spread from 27 to 37.

Offset before trim (mV, balanced DAC, signed):

| Sample | ss_fast_passives | ff_slow_passives | ff_hot_low | ss_hot_high | ss_cold_high |
|---|---|---|---|---|---|
| 1 | 5.32 | 3.93 | 5.11 | 4.94 | 4.17 |
| 2 | 7.02 | 12.93 | 7.32 | 8.71 | 11.59 |
| 3 | 0.34 | -0.33 | 0.19 | -0.13 | -0.23 |
| 4 | 1.04 | 1.39 | 0.89 | 0.52 | 1.33 |
| 5 | -0.72 | 0.03 | -0.79 | -1.22 | -0.18 |
| 6 | 3.61 | 7.01 | 4.00 | 5.24 | 6.59 |
| 7 | 0.81 | 3.41 | 0.91 | 1.32 | 3.01 |
| 8 | -5.61 | -9.04 | -6.19 | -8.21 | -8.32 |

Offset after trim (mV, magnitude):

| Sample | ss_fast_passives | ff_slow_passives | ff_hot_low | ss_hot_high | ss_cold_high |
|---|---|---|---|---|---|
| 1 | 0.61 | 0.35 | 0.05 | 0.04 | 0.29 |
| 2 | 0.41 | 0.33 | 1.05 | 0.31 | 0.44 |
| 3 | 0.09 | 0.95 | 0.29 | 0.68 | 0.79 |
| 4 | 0.60 | 0.76 | 0.41 | 0.04 | 0.76 |
| 5 | 0.29 | 0.65 | 0.31 | 0.67 | 0.39 |
| 6 | 0.27 | 0.27 | 0.24 | 0.32 | 0.48 |
| 7 | 0.53 | 0.20 | 0.55 | 0.38 | 0.09 |
| 8 | 0.04 | 1.12 | 0.09 | 1.01 | 1.01 |

Start-up (ns):

| Sample | ss_fast_passives | ff_slow_passives | ff_hot_low | ss_hot_high | ss_cold_high |
|---|---|---|---|---|---|
| 1 | 40 | 144 | 65 | 136 | 166 |
| 2 | 69 | 142 | 61 | 131 | 161 |
| 3 | 40 | 146 | 61 | 131 | 162 |
| 4 | 39 | 81 | 33 | 70 | 153 |
| 5 | 39 | 136 | 32 | 120 | 157 |
| 6 | 69 | 142 | 32 | 130 | 162 |
| 7 | 40 | 138 | 33 | 71 | 158 |
| 8 | 42 | 147 | 34 | 132 | 169 |

The worst trimmed offset is 1.12 mV (ff_slow_passives, sample 8), against 5 mV and the stretch row's 2 mV, and the slowest start-up 169 ns (ss_cold_high, sample 8) against 200 ns. The crossing with the smallest DAC (ss_fast_passives, 1.73 mV a step) trims within 0.61 mV.

## Every leaf drawn

The first step of `make crossings` was also run again on the same commit, with every leaf extracted. Bandwidth is 3.17 GHz at ss_hot_high and 3.40 to 3.48 GHz at the others, transimpedance 51.36 to 55.90 dBohm, noise 0.66 to 0.91 uA, supply rejection -26.5 dB or better and the booster's Q 0.83 to 0.99. The comparator decides 1 mV within 4.25 ns and 0.25 mV within 4.66 ns at every crossing and common mode from 0.25 to 0.45 V. Two cases are outside the rows and are kept here as listed misses:

- At ss_fast_passives and 0.5 V common mode, a 0.25 mV decision takes 5.04 ns, over the 5 ns high phase. The outputs sit near 0.35 V at 1.14 V, so 0.5 V is not reached there, as the earlier note on the PMOS pair's headroom says.
- The dac bench did not converge at ss_cold_high: ngspice's operating point failed through gmin and source stepping and then in its transient fallback, so that crossing has no DAC step or range. The trim at the same crossing, a transient from the supply ramp, ran in all 8 samples. The DAC rows are judged at tt alone, and no mend was made.

## With the whole macro drawn

After the bandwidth work (M1 at 15 um) and with afe drawn whole as one macro, the same benches were run once more at the five crossings, on commit 29ada53 (`signoff sim crossings/crossings.toml booster ac noise supply levels dac comparator --samples 0`, and trim with `--samples 8`, run folders under build/crossings and build/crossings_trim). Every bench holding afe simulated the whole extracted macro.

| Figure (bench) | ss_fast_passives | ff_slow_passives | ff_hot_low | ss_hot_high | ss_cold_high | Limit |
|---|---|---|---|---|---|---|
| Transimpedance, dBohm (ac) | 51.33 | 55.88 | 51.60 | 54.52 | 55.70 | at least 50 |
| Bandwidth, GHz (ac) | 3.76 | 4.05 | 3.82 | 3.66 | 4.07 | at least 3.0 |
| Bandwidth with 300 fF, GHz (ac) | 3.57 | 3.90 | 3.64 | 3.50 | 3.91 | at least 3.0 |
| Input noise, uA (noise) | 0.903 | 0.647 | 0.885 | 0.801 | 0.646 | at most 1.5 |
| Supply rejection, dB (supply) | -33.6 | -27.2 | -33.9 | -31.7 | -27.5 | at most -20 |
| Output common mode, mV (levels) | 345 | 412 | 418 | 399 | 350 | 250 to 500 |
| Post-amplifier tail margin, mV (levels) | 100 | 276 | 178 | 177 | 208 | at least 50 |
| DAC step, mV (dac) | 1.73 | 2.47 | 1.89 | 2.20 | 2.24 | 1.9 to 2.1 at tt |
| DAC range, mV (dac) | 54.5 | 78.0 | 59.6 | 69.2 | 70.7 | at least 63 at tt |
| Worst start-up over 8 samples, ns (trim) | 42 | 146 | 64 | 134 | 165 | at most 200 |
| Worst offset after trim over 8 samples, mV (trim) | 1.19 | 0.76 | 0.94 | 1.02 | 0.96 | at most 5 |

Every row of the specification holds at every crossing, and the booster's Q is at most 1.01 (ss_cold_high). These cases miss a row outside the sign-off's corners and are listed, not mended:

- The DAC's step and range follow the resistor corner as before (1.73 mV and 54.5 mV at ss_fast_passives, 2.47 mV at ff_slow_passives). The trim still ends within 1.19 mV.
- The project's budgets of 53 dBohm and 0.9 uA, set for the bandwidth work at the sign-off corners, are missed with fast passives on slow or hot transistors: 51.33 and 51.60 dBohm at ss_fast_passives and ff_hot_low, and 0.903 uA at ss_fast_passives. The specification's 50 dBohm and 1.5 uA hold there.
- The comparator's 0.25 mV decision at 0.5 V common mode takes 5.04 ns at ss_fast_passives, as in the earlier run. The outputs sit at 0.35 V there.

## With the modes

With power-down and the loop built, the same benches were run once more at the five crossings on commit 10eb136 (`signoff sim crossings/crossings.toml booster ac noise supply levels dac comparator --samples 0`, and trim with `--samples 8`, run folders under build/crossings and build/crossings_trim). Every bench holding afe simulated the whole extracted macro, and the trim ran its search at trtol 7 after the start-up reading, as in the sign-off.

| Figure (bench) | ss_fast_passives | ff_slow_passives | ff_hot_low | ss_hot_high | ss_cold_high | Limit |
|---|---|---|---|---|---|---|
| Transimpedance, dBohm (ac) | 51.43 | 56.07 | 51.71 | 54.64 | 55.87 | at least 50 |
| Bandwidth, GHz (ac) | 3.41 | 3.55 | 3.41 | 3.28 | 3.62 | at least 3.0 |
| Bandwidth with 300 fF, GHz (ac) | 3.27 | 3.47 | 3.27 | 3.16 | 3.52 | at least 3.0 |
| Input noise, uA (noise) | 0.918 | 0.662 | 0.899 | 0.817 | 0.659 | at most 1.5 |
| Noise added by the loop, % (noise) | 0.21 | 0.84 | 0.28 | 0.19 | 0.58 | at most 5 |
| Supply rejection, dB (supply) | -19.4 | -15.9 | -18.7 | -18.4 | -16.5 | at most -20 |
| Booster Q (booster) | 0.85 | 1.00 | 0.85 | 0.92 | 1.02 | at most 1.3 |
| Post-amplifier tail margin, mV (levels) | 103 | 279 | 180 | 181 | 210 | at least 50 |
| DAC step, mV (dac) | 1.71 | 2.46 | 1.88 | 2.18 | 2.22 | 1.9 to 2.1 at tt |
| DAC range, mV (dac) | 54.0 | 77.3 | 59.2 | 68.5 | 70.0 | at least 63 at tt |
| Worst start-up over 8 samples, ns (trim) | 187 | 162 | 125 | 183 | 300 | at most 200 |
| Offset after trim over 8 samples, mV (trim) | 0.06 to 1.61 | 0.08 to 1.66 | see below | 0.04 to 1.74 | 0.01 to 1.93 | at most 5 |

The output common mode stays within 349 to 421 mV. The offset after trim at ff_hot_low is given with the loop's mirror as built, in the next section. Against the run before the modes, two specification rows are now missed at crossings, as at the sign-off corners:

- Supply rejection at every crossing (-15.9 dB worst, at ff_slow_passives), as at the sign-off corners (R44, on signoff/pending).
- Start-up at ss_cold_high, where all 8 samples read the whole window, as at ss_cold (R50, on signoff/pending).

The listed misses of the earlier runs remain: the DAC's step and range follow the resistor corner, the project's 53 dBohm and 0.9 uA budgets are missed with fast passives (51.43 dBohm and 0.918 uA at ss_fast_passives), and the comparator's 0.25 mV decision at 0.5 V takes 5.04 ns at ss_fast_passives, where the outputs do not reach 0.5 V.

## With the loop's mirror changed

The loop's NMOS mirror is now a standard cascode in slow mode (note "Loop mirror in slow mode", attempt 7). The same benches were run once more at the five crossings on commit 0ad3732 (`signoff sim crossings/crossings.toml booster ac noise supply levels dac comparator --samples 0 -j 8`, and trim with `--samples 8 -j 8`, the commands of `make crossings` on more cores, run folders under build/crossings and build/crossings_trim). dac.sp gained its start for the mirror's mode inverters after this run; dac alone, run again with it (`signoff sim crossings/crossings.toml dac --samples 0` at ss_fast_passives, ss_hot_high and ss_cold_high), gave the same step and range to four digits.

| Figure (bench) | ss_fast_passives | ff_slow_passives | ff_hot_low | ss_hot_high | ss_cold_high | Limit |
|---|---|---|---|---|---|---|
| Transimpedance, dBohm (ac) | 51.43 | 56.07 | 51.72 | 54.64 | 55.87 | at least 50 |
| Bandwidth, GHz (ac) | 3.42 | 3.55 | 3.45 | 3.28 | 3.62 | at least 3.0 |
| Bandwidth with 300 fF, GHz (ac) | 3.28 | 3.48 | 3.31 | 3.17 | 3.52 | at least 3.0 |
| Input noise, uA (noise) | 0.919 | 0.662 | 0.901 | 0.817 | 0.660 | at most 1.5 |
| Noise added by the loop, % (noise) | 0.20 | 0.81 | 0.28 | 0.23 | 0.56 | at most 5 |
| Supply rejection, dB (supply) | -19.5 | -16.1 | -18.7 | -18.4 | -16.7 | at most -20 |
| Booster Q (booster) | 0.85 | 1.00 | 0.85 | 0.92 | 1.02 | at most 1.3 |
| Post-amplifier tail margin, mV (levels) | 103 | 279 | 180 | 180 | 210 | at least 50 |
| DAC step, mV (dac) | 1.71 | 2.46 | 1.88 | 2.18 | 2.22 | 1.9 to 2.1 at tt |
| DAC range, mV (dac) | 54.0 | 77.3 | 59.2 | 68.6 | 70.0 | at least 63 at tt |
| Worst start-up over 8 samples, ns (trim) | 195 | 159 | 126 | 184 | 300 | at most 200 |
| Offset after trim over 8 samples, mV (trim) | 0.02 to 1.00 | 0.06 to 1.18 | 0.10 to 1.10 | 0.18 to 2.18 | 0.01 to 1.09 | at most 5 |

All 40 trim runs ended. The offset after trim holds its 5 mV at every crossing, ff_hot_low included. At ss_hot_high sample 1 it reads 2.18 mV, over the 2 mV of the stretch row, which is judged at the four sign-off corners only (0.99 mV worst there, in the README's run); the other seven samples there read 0.18 to 1.07 mV. The output common mode stays within 348 to 420 mV. Supply rejection and start-up at ss_cold_high are missed as in the run before (R44, R50, on signoff/pending), and the listed misses of the earlier runs remain: the DAC's step and range follow the resistor corner, the project's 53 dBohm and 0.9 uA budgets are missed with fast passives (51.43 dBohm and 0.919 uA at ss_fast_passives), and the comparator's 0.25 mV decision at 0.5 V takes 5.04 ns at ss_fast_passives.

