# Trim residual at the comparator's offset limit

The logic bench runs sar_fsm against the real-number model with the comparator's offset at 3 sigma of the specification's limit (plus and minus 3.9 mV) and 1 mV rms of noise, over offsets from -60 to +60 mV in 1 mV steps. Every kept code lies within the rounding rule's allowance, so the FSM does what it should. The residual itself often passes 5 mV.

| Noise | At each decision | Cases | Residuals above 5 mV | Worst residual |
|---|---|---|---|---|
| 1 mV rms at the model's output (1.016 mV measured) | 0.295 mV rms, behind the sense gate | 242 | 14 | 5.55 mV |
| 1 mV rms in every decision | 1 mV rms | 242 | 41 | 6.94 mV |

The cause is arithmetic rather than the FSM. The trim nulls the offset plus the comparator's own offset, and rounding leaves up to half a step (1.025 mV) on top. With 3.9 mV of comparator offset a noiseless trim already reaches 4.925 mV, so only 0.075 mV remain below the 5 mV row. Any noise in the last decisions takes part of the cases over.

- The residuals are counted and printed by the bench, and no row judges them. The offset_trimmed row holds the residual on the transistors, with the comparator's own mismatch.
- As designed, the comparator's sigma is at most 1.19 mV over the corners and common modes, and the noise estimate at its inputs is 0.17 mV rms (trim_decision_noise), which leaves about 0.4 mV below 5 mV at 3 sigma. That margin is a hand calculation from those rows and was not run on the model.
- A comparator at the limit of 1.3 mV would need less noise in the last decisions or a redundant step to hold 5 mV at 3 sigma. We made no change.
