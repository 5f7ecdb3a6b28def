# DAC half unit drawn at half width

The half-weight unit was first a 1.2 um by 2 um device beside the 2.4 um by 2 um units. The same DC sweep of the cell alone gave it 0.47 of a unit at tt and 0.44 at ss_cold, again from the narrow-width effect, and the gap moved with the corner.

It is now two unit devices in series on the unit gate. The stack carries 0.48 to 0.49 of a unit at all four corners, and the dac bench gives half_lsb = 0.485 at tt.

## Judged at block level

The block bench (benches/trim_dac_block.sp) now steps the half unit at code 32 and divides that step by the mean step of codes 0 to 63, with the pair's inputs at the built out1 level (R_D from vdd and a copy of M5 from nb, as in the post-amplifier's bench). Row dac_half_step holds the ratio between 0.4 and 0.6. `signoff run signoff/trim_dac.toml` on the extracted cell gave these ratios over 8 samples a corner.

| Corner | Half unit against the mean step | Worst step (row dac_dnl, LSB) |
|---|---|---|
| tt | 0.485 to 0.497 | 0.18 |
| ss_hot | 0.489 to 0.500 | 0.16 |
| ff_cold | 0.479 to 0.493 | 0.22 |

Before the bench moved from the first cut's 0.9 V through 347 ohm to the built level, dac_dnl read up to 0.27, 0.24 and 0.32 LSB. The planted fault msb_unit_drain_via still reads 0.94 to 1.20 LSB.
