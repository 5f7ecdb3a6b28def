# Bandwidth with estimates of the drawn wiring

Raising the wire loads in afe to an estimate of the drawn routes (out1 and out1r 30 fF, pa_p and pa_n 25 fF, from 15 and 10 fF) took the ac bench's bandwidth at ss_hot from 3.29 to 2.91 GHz on the first cut, against 3.6 GHz wanted before drawing. Transimpedance at ff_cold was 53.45 dBohm, with 53 dBohm to be kept.

The out1 node set the limit. It carries about 125 fF (the pair's gates with their Miller share 46 fF, M1's drain 24 fF, wiring 30 fF) on R_D, and the post-amplifier's outputs came next. Moving gain between R_D and the post-amplifier only traded one for the other, because the post-amplifier's gain at a given drop on its loads is fixed by the pair's gm/ID, and the drop is fixed by the output common mode at ss_cold. Every such trade in ac runs at ss_hot and ff_cold kept bandwidth times gain nearly constant. For example, R_D at 300 ohm gave 3.42 GHz with 1.2 dB less gain.

What bought bandwidth was the input pair. De-embedded from out (booster bench), the first cut's pair sat at 8.5 GHz with Q 0.72 at ss_hot, well above the band. A larger R_B lowers f0 and raises Q, so the pair's rise holds up the response near the out1 pole, but with M1's gate on bst every ohm of R_B lowered in and took M5 out of saturation (R_B of 680 ohm left M5 at -10 mV at ss_hot). M1's gate is now coupled to bst through 0.6 pF and biased from vdd through 20 kohm, so in sits at vdd minus V_GS1 and M5 has 282 mV of margin at ss_hot.

The two AC couplings inside the booster loop first cost start-up time (see the start-up note). Making them fast lost about 2 % of bandwidth, since M2's gate is then coupled only above about 30 MHz and M1's gate coupling divides against Cgs1, and R_B went from 2.2 to 2.8 kohm to win part of it back.

The sizes that moved:

| Device | First cut | Now | Reason |
|---|---|---|---|
| M1 | 40 um, 0.75 mA | 25 um, 0.35 mA | less drain capacitance on out1, out1 100 mV higher for the tail |
| M5 | 75 um | 35 um | follows M1's current, less capacitance on in |
| M2 | 20 um, 0.5 mA | 20 um, 0.27 mA | narrow, so that Cgs2 adds little to in through xcouple |
| R_B (M4) | 425 ohm | 2.8 kohm | input pair near 5.5 GHz with Q near 1 at tt |
| R_D | 347 ohm | 340 ohm | |
| Post-amplifier tail | 2 mA | 3 mA | gm for the 160 ohm loads |
| Post-amplifier loads | 219 ohm | 160 ohm | output pole from 6.3 to 8.3 GHz at tt |
| Follower sinks | 1 mA | 0.8 mA | output common mode at ss_cold |

The ac bench on the schematic now gives:

| Corner | Bandwidth (GHz) | Transimpedance (dBohm) | Peaking (dB) |
|---|---|---|---|
| tt | 4.01 | 53.79 | 0.17 |
| ss_hot | 3.62 | 54.33 | 0.16 |
| ss_cold | 3.96 | 55.49 | 0.22 |
| ff_cold | 4.50 | 53.15 | 0.20 |

Noise is 0.79 uA at ss_hot (was 0.90), the eye is at least 22.4 mV (ff_cold) and power at tt is 8.35 mW. The margin to 3.6 GHz at ss_hot is 1 %, and the stretch row of 4 GHz is missed at ss_hot and ss_cold.
