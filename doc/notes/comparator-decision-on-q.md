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

## Mend: skewed output inverters and a 6 um tail

At ss_hot the winner of lp and ln rises together with the loser to about 0.4 V and then climbs slowly, 0.4 V to 0.57 V in 1.5 ns on the extracted block. Its charge comes through the tail, the pair and the latch PMOS, and it is near the top of its swing at 1.14 V. The kit's sg13g2_inv_1 switches near vdd/2, at the end of that climb. The comparator now has output inverters of its own that switch low, and a wider tail:

| Device | Before | Now |
|---|---|---|
| xtail | 4 um by 0.5 um | 6 um by 0.5 um, one finger |
| Inverter pull-down, each side | in sg13g2_inv_1 | 3 um by 0.13 um, two fingers |
| Inverter pull-up, each side | in sg13g2_inv_1 | 0.15 um by 0.25 um |

The loser of lp and ln peaks at 0.38 to 0.43 V before it falls back. Its inverter output then dips to 0.92 V at ss_hot and stays above 0.96 V at tt, ss_cold and ff_cold, well above the NAND threshold. A pull-up at 0.6 um would save another 0.05 ns and let that dip reach 0.77 V, so we stopped at 0.25 um.

### Layout

- The pull-ups are placed in the standard cell row where the kit inverters were (x = -3.36 to -1.92 um and its mirror image), in the row's well, with a well tie and a substrate tie of their own under the rails. Their pSD is filled out to the neighbouring kit cells by a MASKHINTS_PSD property, which removes six pSD.b notches.
- A 3 um pull-down has no room in the row, so each one is placed below the VSS rail under its pull-up. Its gates are 0.3 um from the ties' pSD (pSD.j). The lp and ln risers run down to its gate line, so both sides carry the same wiring.
- The tail row and the top well tie move up with the tail width. With tail_w raised alone, the tail's diffusion overlaps the ties above and below it, and Magic marks the whole n-well as thick oxide. The extracted netlist now holds only sg13_lv devices.
- At 0.3 um the generator puts the 0.15 um PMOS's gate contact 0.145 um from its source and drain pads (M1.b). At 0.25 um it keeps 0.21 um.

DRC has no errors and LVS matches 29 devices.

### Attempts

Every figure here is on the extracted block, from the receiver's configuration (`signoff sim signoff/ponrxtia.toml comparator --corner ss_hot,ss_cold,tt,ff_cold`). Offsets are the sigma of 20 samples. Decision times are from the runs without mismatch, in ns for 1 mV rise, 1 mV fall, 0.25 mV rise and 0.25 mV fall.

| Variant | Tail (um) | Pull-up (um) | ss_hot, 0.25 V | ss_hot, 0.45 V | ff_cold offset at 0.25 V (mV) | Result |
|---|---|---|---|---|---|---|
| J | 5 | 0.15 by 0.13 | 4.13, 4.41, 4.46, not resolved | voided | 1.02 | ss_hot voided, 5 of 20 offset samples at 0.35 V too |
| K | 6 | 0.15 by 0.13 | 3.90, 4.08, 4.27, 4.72 | 3.88, 4.06, 4.28, 4.70 | 1.08 | every row met, 0.28 ns left on the slowest figure |
| K, longer pull-up (kept) | 6 | 0.15 by 0.25 | 3.88, 4.05, 4.26, 4.63 | 3.86, 4.03, 4.24, 4.62 | 1.12 | every row met, at least 0.37 ns left |

The J figures at ss_hot and 0.25 V come from a copy of the deck without the wrong-side check. Extraction slowed the 0.25 mV fall by about 0.55 ns against the schematic (4.53 to more than 5 ns for J, 4.17 to 4.72 ns for K), more than the 0.1 to 0.45 ns seen on the old comparator. The 0.25 mV fall is the slowest figure at every corner. It passes both NAND gates, and we think the search also plays a part: an unresolved search step reads as below, which lifts the trip point a little where decisions are slow, so the decision below it sees less than 0.25 mV.

We kept K with the longer pull-up. Its figures:

| Corner | Common mode (V) | Rise, 1 mV (ns) | Fall, 1 mV (ns) | Rise, 0.25 mV (ns) | Fall, 0.25 mV (ns) |
|---|---|---|---|---|---|
| ss_hot | 0.25 | 3.88 | 4.05 | 4.26 | 4.63 |
| ss_hot | 0.45 | 3.86 | 4.03 | 4.24 | 4.62 |
| ss_cold | 0.25 | 3.36 | 3.48 | 3.71 | 3.90 |
| ss_cold | 0.45 | 3.52 | 3.64 | 3.88 | 4.06 |
| tt | 0.25 | 2.87 | 2.97 | 3.17 | 3.32 |
| tt | 0.5 | 2.87 | 2.96 | 3.18 | 3.30 |
| ff_cold | 0.25 | 2.08 | 2.15 | 2.30 | 2.40 |
| ff_cold | 0.5 | 2.02 | 2.09 | 2.25 | 2.33 |

| Corner | Common mode (V) | Offset sigma (mV) |
|---|---|---|
| ss_hot | 0.35 | 0.87 |
| ss_cold | 0.35 | 0.78 |
| tt | 0.35 | 0.90 |
| ff_cold | 0.35 | 0.95 |
| ss_cold | 0.25 | 0.88 |
| ss_cold | 0.5 | 0.69 |
| ff_cold | 0.25 | 1.12 |
| ff_cold | 0.5 | 0.82 |

No run in these rows is voided. The block's own configuration gives 0.83, 0.80 and 0.85 mV at tt, ss_hot and ff_cold. Two cases outside the rows still fail. At ss_hot and 0.5 V, which the outputs never reach there, the 0.25 mV fall takes 4.98 ns and one of 20 samples is voided. One tt sample at 0.25 V stops on a timestep error.
