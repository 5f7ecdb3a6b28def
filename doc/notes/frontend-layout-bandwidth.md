# Bandwidth to out1 lost in extraction

On the first clean extraction, the block bench gave an input-stage bandwidth of 4.65 GHz at tt, 4.25 GHz at ss_hot and 5.15 GHz at ff_cold, against 5.22, 4.79 and 5.75 GHz on the schematic. Of the 10.7 fF of wiring on out, 6.0 fF went to in, mostly along the Metal1 stripes of M1's sources and drains, which run the full 5 um of each finger.

The generators now contact each source and drain over half of the finger (diffcov 50), which shortens the Metal1 stripes. Out fell to 7.7 fF (3.3 fF to in) and in from 29 to 22.9 fF. The extracted bandwidth rose to 4.70 GHz at tt, 4.28 GHz at ss_hot and 5.20 GHz at ff_cold. The resistor dummies added afterwards put out at 8.4 fF and the bandwidth at 4.69, 4.28 and 5.19 GHz.

Trial runs of the block bench at tt on this last extraction, each with one group of wiring capacitors removed, show where the rest goes:

| Removed | Bandwidth (GHz) |
|---|---|
| nothing | 4.70 |
| every capacitor on out | 4.86 |
| every capacitor on bst | 4.81 |
| every capacitor on g2 | 4.79 |
| every capacitor on in | 4.78 |
| all wiring capacitance | 5.08 |

The 0.14 GHz left between 5.08 GHz and the schematic is in the extracted devices themselves. The split devices carry more end diffusion than one device of many fingers, which we expect to account for it, but this was not checked.
