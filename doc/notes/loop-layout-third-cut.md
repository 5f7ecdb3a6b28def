# Loop layout, third cut

The third cut is drawn by layout/loop.tcl in two rows of single-finger devices, NMOS below and PMOS above, under the integrator. In each row the gates rise to a Metal3 channel above and the sources and drains fall to one below, and a net in more than one channel joins its tracks on a Metal4 spine. Nets share a track where their spans leave room. Multi-finger devices of the schematic are drawn as parallel fingers, which LVS merges (pcas_diode as two fingers of 10 um).

- The pair (xpair, xpair_r) is drawn A B B A four times, so both halves share a centroid.
- The followers stand side by side at the pin edge.
- xtop and xtop_r are drawn A B B A between the two halves of xpdiode, and xcascode and xcascode_r A B B A at the right end of the PMOS row.
- xmirror and xdrain are drawn A B B A twice, and their cascodes A B B A.

The twelve integrator squares (28.9 um) stand over both rows in four columns and three rows, their bottom plates abutting on vss and their top plates under one TopMetal1 sheet. The ramp capacitor (25.8 um) stands above the array at the right, 0.3 um higher than abutting so that its TopMetal1 keeps 1.64 um from the integrator's, with a Metal5 bar joining the bottom plates. sink and fast_gate rise on their spines to islands above the array.

ramp_down (0.15 um wide) is drawn without the generator's gate contact, because at that width the generator places the contact's Metal1 0.145 um from the strips (M1.b). A poly extension carries its own contact 0.45 um above the diffusion.

The cell is 124.05 um by 117.6 um. Every pin is on Metal3 at the left edge, and Metal5 and TopMetal1 start 3.5 um to the right, so the vdd and vss pins can take a via stack to TopMetal2.

| Pin | y from the lower edge (um) |
|---|---|
| out1 | 16.8 |
| out1r | 18.4 |
| sink | 20.0 |
| nb | 21.6 |
| fast | 23.2 |
| vdd | 24.8 |
| vss | 26.4 |

## Block row

`signoff run signoff/loop.toml` passes DRC and LVS and reads the slow-mode transconductance below. The band holds the slow corner inside 100 kHz to 1 MHz on 15 pF, taking the least slow corner per uS (9.9 kHz at ss_hot) and the greatest (30.5 kHz at ff_cold) from loop_stability.

| Slow-mode transconductance (uS) | tt | ss_hot | ff_cold | Band |
|---|---|---|---|---|
| Schematic | 28.96 | 21.09 | 44.58 | 10.1 to 32.7 |
| Extracted | 26.82 | 19.60 | 41.24 | 10.1 to 32.7 |

The ff_cold reading is above the band, and the row stands on signoff/pending.

## Loop stability

Bias and frontend schematics from cells/, with the loop's schematic or its extraction (capacitance only), bench loop_stability through a scratch configuration.

| Figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| Slow corner, 0 to 1 mA, schematic (kHz) | 357 to 702 | 211 to 406 | 430 to 868 | 696 to 1360 | 100 to 1000 |
| Slow corner, 0 to 1 mA, extracted (kHz) | 328 to 646 | 195 to 374 | 392 to 790 | 639 to 1248 | 100 to 1000 |
| Fast corner, schematic (MHz) | 10.27 | 6.32 | 12.03 | 17.45 | at least 12 |
| Fast corner, extracted (MHz) | 10.06 | 6.20 | 11.80 | 17.10 | at least 12 |
| Least phase margin, both modes, schematic (deg) | 76.9 | 83.2 | 75.5 | 70.1 | at least 60 |
| Least phase margin, both modes, extracted (deg) | 75.5 | 82.0 | 73.9 | 68.4 | at least 60 |
| Offset change with the mode, DC, schematic (mV) | 0.28 | 0.16 | 0.35 | 0.22 | under 0.5 |
| Offset change with the mode, DC, extracted (mV) | 0.33 | 0.14 | 0.34 | 0.25 | under 0.5 |

The layout costs about 8 % of the slow corner and 2 % of the fast corner, and at most 1.7 degrees of margin. The extracted block transconductance is about 7 % under the schematic's at every corner, which accounts for most of the slow corner's drop.

## Open points

- The slow corner at ff_cold reaches 1.36 MHz on the schematic and 1.25 MHz extracted, over 1 MHz. The cause is the circuit's spread of transconductance over the corners, not the drawing.
- The fast corner misses 12 MHz at tt and ss_hot on the schematic and extracted, and at ss_cold on the extracted loop (11.80 MHz).
- The cell is 7.6 um taller than the 110 um aimed at, because the ramp capacitor stands above the array. Four columns of three leave no place for a thirteenth square within 140 um of width.
- No settling, wake, start-up, noise or mismatch run was made on the extracted loop.
