# Booster Q below its target

The input pair was planned at Q near 1 at tt. The first cut (M4 a 425 ohm rppd, M1 40 um, M2 20 um) read Q = 0.72 at tt and 0.71 to 0.73 over the four corners, and sweeps of R_B, M2 and M1 never took it above 0.76.

That reading was taken where the whole stage lagged 90 degrees, so the out1 pole (near 4 GHz) sat inside the fit. The booster bench now injects a test current at out as well as at in, and fits f0 and Q on the ratio of the two responses at out, which is the current that M1 delivers per ampere of photocurrent. De-embedded, the first cut's pair was at 9.2 GHz with Q 0.74 at tt (8.5 GHz and 0.72 at ss_hot, 9.8 GHz and 0.77 at ff_cold). The low Q was real, and the pair sat so far above the band that it did nothing for bandwidth.

The cause is still the one found first: Cgs1 sits between in and bst and loads the input by Cgs1 (1 + A). What held R_B down was headroom, since with M1's gate on bst a larger R_B lowered in and took M5 out of saturation. With M1's gate now coupled from bst and biased from vdd (see the bandwidth note), R_B is 2.8 kohm and M2 carries 0.27 mA, so A is near 5. The de-embedded booster bench gives:

| Corner | f0 (GHz) | Q | A |
|---|---|---|---|
| tt | 5.47 | 1.02 | 5.3 |
| ss_hot | 5.02 | 0.99 | 4.9 |
| ss_cold | 5.37 | 1.10 | 6.0 |
| ff_cold | 5.94 | 1.07 | 5.8 |

The pair now rises by about 1 dB near 4 GHz, which bought most of the bandwidth at ss_hot (3.62 GHz on the schematic). The receiver's response stays flat above 200 MHz and peaking is set by the low-frequency shelf (0.16 to 0.22 dB). A wider M2 at the same current lowered bandwidth, because its Cgs reaches in through the coupling capacitor.
