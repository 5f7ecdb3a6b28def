# Bandwidth toward 4 GHz at every corner

With every leaf extracted and afe's wire estimates at 30 fF on out1 and out1r and 25 fF on pa_p and pa_n, the receiver reached 3.08 GHz at ss_hot, 2.7 % above the 3.0 GHz limit, and a 300 fF photodiode took it to 2.99 GHz. The stretch row asks for 4.0 GHz at every corner, at a transimpedance of at least 53 dBohm (53.07 dBohm at ff_cold, so no gain can be given away), noise of at most 0.9 uA and 12 mW at tt.

We split the ac response at ss_hot into its three stages with a scratch copy of the ac bench, every leaf extracted and the wires of a tight macro estimated (5 fF on out1 and out1r, 10 fF on pa_p and pa_n):

| Stage | Gain | -3 dB | Node capacitance, from the driving-point admittance at 1 GHz |
|---|---|---|---|
| in to out1 (input pair, then R_D) | 355 ohm | 4.03 GHz | out1 86 fF on 364 ohm, of which the pair's gate 51 fF |
| out1 to pa, differential | 1.72 | 7.75 GHz | pa_p 124 fF on 176 ohm |
| pa to outputs (followers) | 0.85 | 7.15 GHz | outp 141 fF, of which the limiting amplifier 95 fF |

Removing the pair's gate from out1 takes it from 82 to 31 fF at ss_hot, so the pair's input, not its Miller share, is most of out1. The post-amplifier's tail node carries enough capacitance that the driven device sees most of its Cgs at these frequencies.

## Attempts

Every figure below is from the ac bench at ss_hot unless a corner is named, with the named leaves extracted, in scratch copies that were run once each.

1. Booster retune (every leaf extracted, tight wire estimates, M1 at 25 um). R_B at 1.73, 2.27, 2.8, 3.33 and 4.0 kohm gave 3.35, 3.37, 3.35, 3.30 and 3.22 GHz. With M1 at 15 um, M2 at 15, 20 and 30 um (its current follows from gb) gave 3.38, 3.51 and 3.42 GHz, and M2 at 30 and 40 um with R_B scaled to keep its gain gave at most 3.56 GHz for 0.26 mW more. The booster was already at its optimum, and the input pair's rise cannot hold up three poles.
2. Less capacitance on out1 itself (postamp and buffer on the schematic, the rest extracted, tight estimates, 3.44 GHz before). M1 at 15 um in three fingers gave 3.62 GHz with the same transimpedance, against 3.62 at 12 um and 3.59 at 10 um, where the input pole starts to fall. The post-amplifier's pair at 30 um gave 3.57 GHz for 0.97 dB less gain, and at 20 um 3.90 GHz for 2.6 dB less.
3. Gain moved between the stages (same configuration). A 4 mA tail with 120 ohm loads gave 3.52 GHz for 0.77 dB less gain, and with a 50 um pair 3.56 GHz at equal gain. Followers at 60 um gave 3.44 GHz (pa gains what outp loses), and 100 um sinks 3.47 GHz for 0.4 mW more. Every trade kept each stage's gm over its node capacitance, so gain times bandwidth stayed put.
4. A cascode on the post-amplifier's pair, gate at vdd (same configuration, M1 at 15 um). At 1.14 V and 85 C the pair's V_GS is 0.70 V, so the cascode leaves it in triode. Gain fell 1.5 dB at ss_hot and 1.8 dB at ff_cold, out1 fell only from 82 to 80 fF because Cgd grows in triode, and bandwidth was 3.58 GHz.

We kept M1 at 15 um (three 5 um fingers, the replica alike) and retuned the replica filter's ripple copy from 20 to 12 ps (0.3 pF), because the narrower M1 moved out1's supply lag. With the tight estimates the supply rejection at 1 GHz went from -20.6 dB at ss_cold with the old lag to -30.9 dB worst.

## Result and what limits it

On every leaf extracted with the tight estimates the ac bench gave 3.51, 3.90, 3.90 and 4.37 GHz at ss_hot, tt, ss_cold and ff_cold, 3.36 GHz at ss_hot with a 300 fF photodiode, transimpedance 53.06 to 55.39 dBohm and FOM1 225 at tt (8.39 mW dark). The figures of the whole drawn macro are in the README and the datasheet.

4 GHz at ss_hot needs roughly 4.8 GHz from in to out1 and 10 GHz from each later stage, which is 25 to 40 % more gm per node capacitance at every node. At 1.14 V the drops are fixed by the output common mode (260 mV at ss_cold against 250 mV) and the tail's margin (80 mV against 50 mV), so a stage can only buy gm with width, which brings its own capacitance, or with current, which the 12 mW budget and the output level cap. A second gain stage has no tail headroom at 1.14 V (design review, R39), and neutralising the first pair does nothing because its other input is an AC ground (R38). The stretch row stays missed at ss_hot with its best figure, and the binding bandwidth row keeps more than 10 % margin at every corner.
