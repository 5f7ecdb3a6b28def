# Sense gates settle slowly at ss_hot

benches/sense_block.sp drives the drawn sense gates from two sources 64 mV apart behind 125 ohm, swaps from the straight to the crossed gates at 5 ns, and reads the error at cmp_p - cmp_n one 10 ns clock period later (`signoff sim signoff/sense.toml sense_block --at difference=64m`).

| Corner | Error after 10 ns, extracted (uV) |
|---|---|
| tt | 11 |
| ss_hot | 536 |
| ff_cold | 0.1 |

At ss_hot the outputs sit near 0.35 V, the PMOS of each pass gate is off and the NMOS alone gives about 3.4 kohm, so the hold node settles with a time constant near 1.8 ns instead of the 0.5 ns assumed when the gates were sized. The schematic gives 488 uV at ss_hot, so the drawing adds about a tenth and is not the cause.

The error only matters for the first decision of the crossed search, when the held difference jumps from the first search's last value to the new one. We did not make this a row. The block's row is the charge-injection difference with equal outputs (sense_injection, at most 100 uV), which the layout sets. Wider pass gates would settle faster but widen the low-pass that limits the noise of each decision (row trim_decision_noise), so the trade belongs to the trim's timing, for example one idle cycle after the swap.
