# Trim DAC output wiring on the post-amplifier's outputs

The trim DAC's outputs ip and in sit on the post-amplifier's outputs (pa_p and pa_n), so every femtofarad of their wiring lowers the post-amplifier's pole. With the DAC as first drawn, the receiver's ac bench at ss_hot gave 2.989 GHz, under the 3.0 GHz limit.

## Cause

The switch pairs were drawn in seven bands stacked to the right of the array, one band a weight. Each band carried Metal2 straps for ip and in out to two Metal3 risers that ran side by side over all seven bands, 0.8 um apart. `signoff extract signoff/trim_dac.toml trim_dac` gave 28.2 fF of wiring on ip and 27.0 fF on in, and 14.5 fF of that was ip to in, which counts twice for a differential signal.

## Fix

The switches now form one row right of the tail trunks:

- The on switches sit left of the centre and the off switches right of it as their mirror image, so ip and in are drawn alike. In a single-finger pair both drains face the centre.
- Every device's strips point up. The drains stop just above the diffusion and meet one Metal3 bus a side, 0.26 um wide and 13.9 um long. The two buses end 1.9 um apart at the centre.
- The sources run on up past the bus to one Metal2 strap a tail, and the strap carries the tail to its trunk over a Metal4 link. The long runs now load the tails, which do not load pa.
- The inverters sit in one abutted row under the switches, and their inputs and outputs reach the gates over Metal2 levels between the inverter row and the switch row.

The array, its dummies and diode, the mirror and the planted fault are unchanged. The block grew from 4236 to 4928 um2 because the row is wider than the bands were.

## Results

| Run | Figure | Bands | Row |
|---|---|---|---|
| `signoff extract`, sum of capacitors on ip | wiring | 28.2 fF | 6.1 fF |
| `signoff extract`, sum of capacitors on in | wiring | 27.0 fF | 6.1 fF |
| `signoff sim signoff/ponrxtia.toml ac --corner ss_hot` | bw_ghz | 2.989 | 3.086 |
| same run | postamp_pole_ghz | 5.53 | 6.85 |
| `signoff sim signoff/ponrxtia.toml dac --corner tt` | step_mv, range_mv | 2.053, 64.68 | 2.053, 64.68 |

The step and range are set by currents alone, so the wiring does not move them.

Of the 6.1 fF left on each output, 4.2 fF goes to the tails, mostly from the drain strips over the diffusion beside the source strips, and 1.0 fF goes to vss. ip to in is now 0.02 fF, and the two outputs differ by less than 0.01 fF.

`signoff run signoff/trim_dac.toml` ends in SIGNOFF PASS. Row dac_dnl gives at most 0.27 LSB at tt, 0.24 at ss_hot and 0.32 at ff_cold over its 8 samples, and the planted fault gives 0.72 to 1.28 LSB.

The first drawing of the row had 32 M3.c1 errors, at Metal3 lines that ended flush with a Via2 (the bus ends and the gate risers from the inverters). Those lines now run 0.2 um past the via centre.
