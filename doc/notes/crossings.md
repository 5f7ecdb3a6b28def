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
