# Trim residual at the comparator's offset limit

The first logic bench ran sar_fsm against the real-number model with the comparator's offset at 3 sigma of the specification's limit (plus and minus 3.9 mV) and 1 mV rms of noise, over offsets from -60 to +60 mV in 1 mV steps. The search then kept a code that rounds the offset plus the comparator's own offset, so the residual often passed 5 mV.

| Noise | At each decision | Cases | Residuals above 5 mV | Worst residual |
|---|---|---|---|---|
| 1 mV rms at the model's output (1.016 mV measured) | 0.295 mV rms, behind the sense gate | 242 | 14 | 5.55 mV |
| 1 mV rms in every decision | 1 mV rms | 242 | 41 | 6.94 mV |

The cause was arithmetic rather than a slip in the FSM. Rounding leaves up to half a step (1.025 mV), and the comparator's offset adds to it, so a noiseless trim with 3.9 mV of comparator offset already reached 4.925 mV. On the transistors the same term set the trimmed offset's worst case (2.08 mV at ff_cold sample 1, against 1.03 mV from rounding alone).

## Fix

The FSM now searches twice. The first search sees the outputs straight, and the second through a crossed pair of sense gates (port swap of afe), so the comparator's offset enters the two searches with opposite signs. Each search truncates, and the kept setting is the sum of the two codes plus one, in half units, which lies within one half unit of the null whatever the comparator's offset. The trim takes 26 clock cycles instead of 13.

- Logic bench, same cases and seeds: 0 residuals above 5 mV in either set, worst 1.35 mV with 1 mV rms at the output and 2.11 mV with 1 mV rms in every decision. Every noiseless case in range stays within 1.013 mV.
- Trim bench on the extracted core, 8 samples at each corner: worst 1.36 mV (ss_hot sample 7), 1.04 mV at ff_cold. These runs were made on the change before its last edit, which built the gate enables from NAND gates instead of AND gates with the same logic; the sign-off run holds the figures of the final netlist.
- The comparator's offset still narrows the range in which neither search meets an end code, by its own size at each end.
