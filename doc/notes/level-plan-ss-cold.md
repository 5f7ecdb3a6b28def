# Level plan at ss_cold

The booster is AC coupled. M2's gate is driven from the input through a 1 pF cap_cmim and biased from gb through 20 kohm, so the booster's current comes from the gb mirror and bst sits at vdd minus the drop on M4. M4 is an rppd of 425 ohm rather than a PMOS, because its value then moves only with the resistor corner and the booster's Q stays near 0.7 at every corner. With both V_GS in series (DC coupled), bst would have to carry V_GS2 plus V_GS1 plus M5's saturation voltage under 1.14 V, which leaves no room at ss_cold.

The table is from the levels bench at ss_cold (1.14 V, -40 C), read at 300 ns after a 100 ns supply ramp, with iref following the ramp, the code at mid scale and the photodiode dark. Margins are Vds minus the model's saturation voltage.

## Device margins

| Device | Role | Margin (mV) |
|---|---|---|
| M1 (xm1) | common gate, gate on the booster's drain bst | 439 |
| M2 (xm2) | booster | 831 |
| M4 (xm4) | booster load, rppd of 425 ohm | drop of 155 mV, no saturation limit |
| M5 (xm5) | input bias sink | 157 |
| post-amplifier pair (xma) | input pair | 530 |
| post-amplifier tail (xtail) | 2 mA sink | 70 |
| follower (xfp) | source follower | 707 |
| follower sink, p side (xsp) | 1 mA sink | 147 |
| follower sink, n side (xsn) | 1 mA sink | 150 |

## Node levels

| Node | ss_cold (mV) | tt (mV), same bench |
|---|---|---|
| bst, the booster's drain and M1's gate | 979 | 999 |
| g2, M2's gate | 632 | 570 |
| in | 307 | 391 |
| out1 | 899 | 945 |
| out1r | 900 | 946 |
| post-amplifier tail | 221 | 324 |
| post-amplifier outputs pa_p, pa_n | 907, 911 | 949, 951 |
| outp, outn | 297, 301 | 407, 409 |

## Observations

- Every device listed is saturated at ss_cold. The tightest is the post-amplifier tail at 70 mV, and at ss_hot it falls to 38 mV, because nb sets the tail's saturation voltage near 0.21 V there. A wider pair, or a tail on a local mirror at lower current density, would be the next step if more margin is needed.
- bst sits near 0.98 V at ss_cold, above the 0.90 V first estimated, because the drop on M4 is only 155 mV, so in stays above 0.30 V and M5 keeps 157 mV.
- outp and outn stay at 0.30 V at ss_cold, above the 0.25 V that the limiting amplifier's PMOS pair needs.
