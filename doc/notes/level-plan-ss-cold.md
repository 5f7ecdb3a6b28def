# Level plan at ss_cold

This is the first cut's plan. The stage was later resized and M1's gate coupled from bst and biased from vdd (doc/notes/bandwidth-with-wiring-estimates.md), so in now sits near vdd minus V_GS1 and the figures below are history. The levels bench prints the current margins at every corner.

The booster is AC coupled. M2's gate is driven from the input through a 1 pF cap_cmim and biased from gb through 20 kohm, so the booster's current comes from the gb mirror and bst sits at vdd minus the drop on M4. M4 is an rppd of 425 ohm rather than a PMOS, because its value then moves only with the resistor corner and the booster's Q stays near 0.7 at every corner. With both V_GS in series (DC coupled), bst would have to carry V_GS2 plus V_GS1 plus M5's saturation voltage under 1.14 V, which leaves no room at ss_cold.

The table is from the levels bench at ss_cold (1.14 V, -40 C), read at 300 ns after a 100 ns supply ramp, with iref following the ramp, the code at mid scale and the photodiode dark (run folder build/corners_a/spec/levels, schematic, with the 2 kohm nb filter of doc/notes/nb-filter-startup.md). Margins are Vds minus the model's saturation voltage.

## Device margins

| Device | Role | Margin at ss_cold (mV) | Margin at ss_hot (mV) |
|---|---|---|---|
| M1 (xm1) | common gate, gate on the booster's drain bst | 462 | 386 |
| M2 (xm2) | booster | 775 | 726 |
| M4 (xm4) | booster load, rppd of 425 ohm | drop of 199 mV, no saturation limit | drop of 217 mV |
| M5 (xm5) | input bias sink | 107 | 76 |
| post-amplifier pair (xma) | input pair | 528 | 451 |
| post-amplifier tail (xtail) | 2 mA sink | 40 | 10 |
| follower (xfp) | source follower | 727 | 652 |
| follower sink, p side (xsp) | 1 mA sink | 119 | 100 |
| follower sink, n side (xsn) | 1 mA sink | 119 | 100 |

## Node levels

| Node | ss_cold (mV) | tt (mV), same bench |
|---|---|---|
| bst, the booster's drain and M1's gate | 935 | 972 |
| g2, M2's gate | 655 | 584 |
| in | 262 | 364 |
| out1 | 879 | 934 |
| out1r | 879 | 934 |
| post-amplifier tail | 195 | 309 |
| post-amplifier outputs pa_p, pa_n | 888, 888 | 938, 938 |
| outp, outn | 274, 275 | 393, 394 |

## Observations

- Every device listed is saturated at ss_cold and at ss_hot. The tightest is the post-amplifier tail, with 40 mV at ss_cold and only 10 mV at ss_hot, because nb sets the tail's saturation voltage near 0.22 V there. A wider pair, or a tail on a local mirror at lower current density, is the next step for more margin. The rows margin_m1, margin_m5, margin_tail and margin_follower_sink hold these at every corner.
- outp and outn stay at 0.27 V at ss_cold, above the 0.25 V that the limiting amplifier's PMOS pair needs (row output_common_mode). During trim, with the code at 0, outn falls to about 0.24 V at ss_cold (doc/notes/dac-range-ss-cold.md), which only the comparator sees.
