# Comparator decision time on q

The FSM reads q, so benches/comparator.sp now times q at vdd/2 from clk at vdd/2. Four decisions follow a first one that sets q low, each on the other side of the trip point from the last: 1 mV above and below, then 0.25 mV above and below. The later of rise and fall is printed (decision_ns, decision_quarter_ns), because a fall passes through both NAND gates. A decision that leaves q on the wrong side voids the run. The trip point itself comes from ten halvings of -8 mV to +8 mV, each a single decision from the operating point with q low, which reads an unresolved decision as below, as the old ramp did.

Figures on the extracted comparator (receiver configuration, before q was held low at the start of each search step, which does not move the timed decisions):

| Corner | Common mode (V) | Rise, 1 mV (ns) | Fall, 1 mV (ns) | Rise, 0.25 mV (ns) | Fall, 0.25 mV (ns) |
|---|---|---|---|---|---|
| tt | 0.25 | 3.65 | 3.75 | 3.99 | 4.22 |
| tt | 0.5 | 3.81 | 3.91 | 4.16 | 4.36 |
| ff_cold | 0.25 | 2.67 | 2.74 | 2.91 | 3.05 |
| ff_cold | 0.5 | 2.71 | 2.77 | 2.96 | 3.06 |
| ss_cold | 0.25 | 4.02 | 4.15 | 4.40 | 4.65 |
| ss_cold | 0.45 | voided | | | |
| ss_hot | 0.25 | voided | | | |
| ss_hot | 0.45 | voided | | | |

At ss_hot the comparator does not resolve small inputs within the 5 ns high phase. With the trip point taken as zero at 0.25 V, a 1 mV decision took 4.85 ns to rise and 4.99 ns to fall on q, and the 0.25 mV decision had not moved q at the next edge. The search then puts the trip point where decisions start to finish in time (+1.4 mV with no mismatch), and the decisions 1 mV either side of that point come out wrong, so every ss_hot run is voided, including the offset samples. At ss_cold and 0.45 V the runs are voided the same way.

This is the failure that the old bench hid by timing ln at 0.5 V. It is not mended yet. Faster regeneration is needed at 1.14 V and 85 C, for example a stronger tail or latch NMOS, or output inverters with a lower threshold so that q moves earlier in the regeneration. Each changes the offset budget described in the note "Comparator offset from the latch NMOS" and must be rerun over 20 samples.
