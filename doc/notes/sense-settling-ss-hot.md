# Sense gates settle slowly at ss_hot

benches/sense_block.sp drives the drawn sense gates from two sources 64 mV apart behind 125 ohm, swaps from the straight to the crossed gates at 5 ns, and reads the error at cmp_p - cmp_n one 10 ns clock period later (`signoff sim signoff/sense.toml sense_block --at difference=64m`).

| Corner | Error after 10 ns, extracted (uV) |
|---|---|
| tt | 11 |
| ss_hot | 536 |
| ff_cold | 0.1 |

At ss_hot the outputs sit near 0.35 V, the PMOS of each pass gate is off and the NMOS alone gives about 3.4 kohm, so the hold node settles with a time constant near 1.8 ns instead of the 0.5 ns assumed when the gates were sized. The schematic gives 488 uV at ss_hot, so the drawing adds about a tenth and is not the cause.

The error only matters for the first decision of the crossed search, when the held difference jumps from the first search's last value to the new one. Wider pass gates would settle faster but widen the low-pass that limits the noise of each decision (row trim_decision_noise).

## Held difference at the first crossed strobe

The FSM raises swap on a clock edge and strobes the comparator two edges later, so the first crossed decision reads the hold nodes 20 ns after the swap. The bench now loads the hold nodes with the drawn comparator in reset and afe's 5 fF wire estimate, and reads cmp_p - cmp_n at that instant over outn - outp. The step from +64 mV to -64 mV is larger than any the search makes at the swap. A crossed pair wired straight reads -1 (planted fault sense_cross_wired_straight).

| Corner | 0.25 V | 0.4 V | 0.45 V | 0.5 V |
|---|---|---|---|---|
| tt | 1.000 | | | 0.999 |
| ss_hot | 1.000 | 0.998 | 0.985 | 0.926 |
| ff_cold | 1.000 | | | 1.000 |

The columns are the output common mode. At ss_hot and 0.5 V the pass gates are barely on and settle with a time constant near 6 ns, but at 1.14 V the outputs sit at 0.26 to 0.31 V. The rows sense_held_crossed (tt and ff_cold, 0.25 and 0.5 V) and sense_held_crossed_low_supply (ss_hot, 0.25 and 0.45 V) hold the ratio between 0.98 and 1.02.

