# Bandwidth with the modes

Row bandwidth (at least 3.0 GHz) held 3.53 GHz at ss_hot on the whole extracted macro before the modes (.ci/run of commit df170ad). With power-down and the loop drawn it holds 3.17 GHz there, and the project row bandwidth_300ff 3.06 GHz with a 300 fF photodiode (.ci/run of commit 10eb136). Both rows are met, with 5.8 % and 1.9 % of margin.

## Cause

- The loop's followers sit on out1 and out1r. On the schematic at ss_hot (`signoff sim signoff/ponrxtia.toml ac --corner ss_hot --schematic`) the bandwidth is 4.21 GHz with the loop, and 4.47 GHz from the same deck with the loop's instance replaced by a 0 V source from M5's gate to nb, as before the modes. The transimpedance is 54.41 dBohm with the loop and 54.27 dBohm without it.
- The clamp on in and its wiring took 0.8 % from the frontend's out1 pole on the extracted frontend (doc/notes/power-down.md).
- The rest comes from the wires of the larger macro (255.0 by 286.8 um against 214.5 by 171.2 um) between the frontend, the loop and the post-amplifier. It was not split further: no run of the extracted macro without the loop's wires was made.

## What was not done

The stretch row of 4 GHz was missed before the modes already (doc/notes/bandwidth-four-gigahertz.md). Smaller follower devices in the loop, or the loop's sense taken after a resistor on out1 and out1r, would give some of the 6 % back on the schematic; neither was tried, because both move the loop's noise and hold rows, which are met with the present followers.
