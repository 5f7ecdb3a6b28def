# Bandwidth lost to capacitance on g1 and bst in the redrawn frontend

The first clean extraction of the frontend redrawn for the resized schematic gave 4.05 GHz at tt, 3.67 GHz at ss_hot and 4.51 GHz at ff_cold (block bench, extracted), against 5.32, 4.86 and 5.87 GHz on the schematic and a limit of 4.0 GHz. All couplings then stood in a column right of the resistor row, so g1, bst and g2 ran about 100 um of Metal2 to reach them. With every wiring capacitor removed from that extraction, the bench gave 5.27 GHz at tt, so the loss is in the wiring and not in the devices.

The cause is the booster's two coupled nodes. Trial runs of the block bench at tt on a later extraction (4.34 GHz), each with one wiring capacitor removed, gave:

| Removed | fF | MHz gained | MHz per fF |
|---|---|---|---|
| g1 to vss | 10.4 | 221 | 21 |
| bst to vss | 7.1 | 150 | 21 |
| g2 to vss | 12.7 | 81 | 6.4 |
| in to vss | 9.8 | 51 | 5.1 |
| bst to replica_bst | 2.5 | 48 | 19 |
| out to vss | 3.2 | 31 | 9.7 |
| g1 to out | 0.42 | 27 | 64 |
| bst to g2 | 0.91 | 27 | 29 |

Part of it comes with the couplings themselves. With the two couplings of M1's gate left out of the layout, Magic found 4.8 fF less from g1 to vss (the bottom plate) and 1.7 fF less from bst to vss (the top plate), which is worth about 135 MHz at tt before any wire is drawn. Turning the capacitor over would not help, since both nets cost the same per fF.

We moved the couplings next to the transistors and shortened the booster tracks, measured each time on the three corners (block bench, extracted):

| Layout | tt (GHz) | ss_hot (GHz) | ff_cold (GHz) |
|---|---|---|---|
| First cut, couplings right of the resistor row | 4.05 | 3.67 | 4.51 |
| Couplings below the rows, risers just right of them | 4.28 | 3.89 | 4.77 |
| M1's couplings in the resistor row, ripple resistor under the low-pass capacitor | 4.30 | 3.90 | 4.79 |
| Empty pitches beside g1 and bst, low-pass resistor beside R_D, M2's gate resistors ahead of the couplings | 4.34 | 3.94 | 4.83 |
| Track pitch 0.75 um instead of 0.9 um, M2's couplings landed near their top edge | 4.35 | 3.95 | 4.85 |
| M1's bias resistors side by side, both ahead of the couplings (as built) | 4.34 | 3.94 | 4.84 |

A track pitch of 1.3 um (4.29 GHz at tt), a wider gap between the two couplings of M1's gate, a gate stub moved off M1's drain drop and M1's bias resistor between R_D and M4 gave nothing and were dropped.

The row still fails at ss_hot, by 1.5 %. The limit was left at 4.0 GHz. g1 and bst still carry 17.6 fF to vss between them, at 21 MHz per fF, and 6.5 fF of it is the plates of M1's couplings.
