# Loop mirror in slow mode

With fast transistors and fast passives at 85 C the output moved by about 7 mV when the average-photocurrent loop went slow after the trim. The offset after trim then read 6.47 to 8.26 mV over the 8 fixed-seed samples at 1.26 V (signoff/ff_hot.toml, row offset_trimmed_ff_hot) and 6.61 to 8.25 mV at 1.14 V (the crossing ff_hot_low in crossings/crossings.toml), against the specification's 5 mV, while the search itself ended within about 0.3 mV. The seventh attempt below mends it; the sections before it describe the loop as it was.

## Cause

The loop's transconductor folded into a wide-swing cascoded NMOS mirror (mirror, drain, mirror_cascode, drain_cascode, biased by ncas). In slow mode each branch carries about 1.2 uA. With fast, hot devices the mirror's gate then sits at 89 mV, which is about 2.9 kT/q at 85 C. The input cascode has to fit between that gate and the mirror's own drain, so it falls into triode. Operating points of the schematic loop with the frontend and bias, dark, at 1.26 V and 85 C:

| Mode | mirror (mV) | mirror_low (mV) | drain_low (mV) | Input branch (uA) | Output branch (uA) | out1 - out1r (mV) |
|---|---|---|---|---|---|---|
| slow | 89 | 68 | 107 | 1.215 | 1.384 | 6.79 |
| fast | 334 | 258 | 293 | 84.9 | 86.3 | 1.85 |

In weak inversion a drain below about 4 kT/q still sets the current, so the output device, 39 mV higher, copies 14 % more. The slow transconductor can only cancel that with millivolts at its input. The change of out1 - out1r between the modes is 0.17 to 0.34 mV at the four sign-off corners and 4.94 (1.26 V) and 4.99 mV (1.14 V) with fast, hot transistors. On the extracted leaves (loop_stability) it is 5.32 and 5.39 mV. The loop's own hold row still passes there (8.2 mV against 10), because it judges the held difference, not its change.

The search runs in fast mode, so the trim removes the fast mode's offset, and the slow mode's arrives afterwards. Any mend must hold out1 - out1r at the same point in both modes. It must also keep the mismatch of the devices that set it common to both modes, since the trim's stretch row (2 mV) is met at the sign-off corners with 0.17 mV to spare (1.83 mV worst).

## Attempts

Figures are from the schematic loop with the frontend and bias at the four sign-off corners and the six others (ff at 85 C at both supplies, and the five crossings), unless a line says otherwise. Random figures are the standard deviation of the change between the modes over 12 seeds at tt, where the built design gives 0.39 mV (0.54 mV over 36 seeds).

1. **A separate slow mirror, the fast one switched at its drains.** A long, narrow pair (2/8 um) carries the slow current with its gate at 0.33 to 0.42 V, and the 20/1 um pair joins it through drain switches while fast_gate is high. The switched ncas diode (10/1 um) keeps the fast drains near 0.15 V and cascodes of 40/1 um keep their saturation. The change between the modes fell to at most 0.52 mV at every corner, and the new row read 0.03 to 2.32 mV on the drawn, extracted macro. It was not kept:
   - The two pairs' mismatch no longer cancels between the modes: 0.97 mV random. Over the 8 samples at the sign-off corners the offset after trim reached 3.23 mV (ss_cold), 2.88 mV (ss_hot) and 2.17 mV (tt), so the stretch row of 2 mV, met today, was missed.
   - The mirror's gate must climb about 80 mV at the handover, and that charge comes from the input branch at a few microamperes. out1 - out1r kicked by 2.2 to 4.5 mV and took about 2 us to settle (7 to 14 mV at the output in the trim bench). The built design kicks by 0.5 to 1.0 mV (note "Loop fast mode: three cuts").
   - 2 of the 32 trim runs stopped on timestep too small (tt sample 5 and ff_cold sample 7). tt sample 5 stopped also with the fast pairs of attempt 2 (30/3 um). There it ran through with the switched ncas diode taken out or with trtol 1, and stopped at the same instant with the ncas switch or a drain switch made 5 % wider.
2. **The same with larger or other fast devices.** Fast pairs of 30/3 um brought the random figure to 0.55 mV but the kick to 5.9 to 9.2 mV. Fast pairs of 20/2 um with a fixed ncas diode of 10/1 um held the change within -0.17 to +0.22 mV (random 0.81 mV). Drawn and extracted, eye, overload, overload_output_mean, identical_bits, loop_hold, loop_settling and the phase margin (62 deg) were met at the four corners. loop_ringing was missed at ff_cold (6.74 mV against 3.5). The fast pair's gates, which stay on the mirror in slow mode, are the likely cause.
3. **Standard cascode in slow mode.** Switches took the bottom gates to their own drain and the cascode gates to the input cascode's drain in slow mode. The slow mode held 2.4 mV at ff, 85 C, 1.8 mV from the fast mode, because the wide cascode's diode in deep weak inversion is itself short of saturation.
4. **Input cascode bypassed in slow mode, ncas from a stacked replica.** The slow mode's offset moved from -1.05 to +6.33 mV at ff, 85 C as the replicas went from 20 and 10 um to 10 and 5 um wide, too steep a slope to hold over corners and mismatch.
5. **One mirror for both modes at a lower fast current.** The fast PMOS sources were cut to 0.56 of the fast tail, so the fast branch carries about 9 uA and one 4/8 um pair serves both modes, with the PMOS cascode bias and ncas scaled to it. With cascodes of 10/1 um the slow mode still held 0.23 to 0.80 mV away from the fast mode, from the cascodes' drain-induced shift between their different drain voltages. Cascodes of 30/3 um took the change to 0.04 to 0.27 mV at every corner. The tail and the sources faded at different points of the ramp and kicked out1 - out1r by 6 to 12 mV, and by 1.5 to 4.6 mV once each switch was sized to its sink's current. The random figure was 0.56 to 0.59 mV at tt, ss_hot and ff, 1.26 V, 85 C. Drawn and extracted at the four corners, eye, overload, overload_output_mean (3.17 mV worst), identical_bits, loop_hold (0.38 mV), loop_settling, loop_ringing and the phase margin (52.8 deg) were met. The trim over the 8 samples failed at the four corners and at ff, 1.26 V, 85 C: 35 of the 39 runs that ended took the whole 300 ns start-up window, the offset after trim read 8 to 84 mV, and tt sample 3 stopped on timestep too small. Why was not traced. The first suspect is the fast loop, whose corner in the dark had fallen from 9.9 to 4.0 MHz at tt (2.9 to 5.7 MHz over the four corners), with a 9 uA branch that the sources' and the tail's mismatch can nearly empty.

6. **Standard cascode in slow mode, changed at a fraction of the fast current.** Drawn and run, not merged; its branch is not kept. Attempt 3's topology with the residue taken out of both modes. The same bottom pair (20/1 um, 4 fingers) carries the mirror in both modes, so its mismatch stays common to them. Fast, the mirror is wide-swing as now, with ncas's diode doubled while fast_gate is high (2.5 um plus 2.5 um behind a switch), so that the input cascode keeps its V_DS at 75 uA; that removes the fast mode's own 1.2 to 1.8 mV, which the slow mode now shares. Slow, switches on the gate lines take the bottom gates to the input device's drain and the cascode gates (10/0.5 um, 2 fingers) to the input cascode's drain, so both bottom devices see the same V_DS by symmetry. The switches carry no current, so they add no drop. A replica of the tail's switch and sink at a fifteenth of its size (20 uA, on a standing 2 uA) meets a 9 uA sink from nb: its output, detect, drives the fast switches, and an inverter that trips high on it drives the slow ones.
   - Schematic loop with the frontend and bias, dark: the change of out1 - out1r between the modes is -0.17 mV at tt, -0.21 at ss_hot, -0.38 at ss_cold, -0.19 at ff_cold, +0.02 and -0.02 mV with fast transistors at 85 C (1.26 and 1.14 V), and -0.35 to -0.19 mV at the other crossings. Its random part over 24 seeds is 0.48 mV at tt, 0.49 at ss_hot and 0.42 at ff, 1.26 V, 85 C.
   - Extracted: the offset after trim at ff, 1.26 V, 85 C read 0.05 to 1.70 mV over the 8 samples (signoff/ff_hot.toml, an earlier cut with the same mirror). In the whole sign-off run of the last cut it read 0.02 to 2.08 mV over the 30 trim runs at the four corners that ended, so the 2 mV stretch row was missed at ss_cold sample 2 (2.08 mV); function, eye, identical_bits, overload_output_mean (4.54 mV worst), the loop's rows and powerdown_current were met, with the wake at 103 to 235 ns.
   - The change of topology has to fall inside a window of the fast current. The standard cascode needs the room of two V_GS on the input side, which the fast currents do not leave at ss, -40 C: changed with the tail's fast current still at 90 of its 150 uA, out1 - out1r dipped by 24 mV there. The wide-swing mirror fails the other way: changed at the end of the ramp, the output rose by 3.6 mV at ff, 85 C. With an ideal switch driven by the tail switch's current, a change at 40 to 70 uA kept the dip at ss_cold under 5 mV. 2 us after fast falls the output is within 0.16 mV of its final value at tt, 0.45 at ss_hot, 0.09 at ss_cold, 0.01 at ff_cold and 0.15 at ff, 85 C (now: 0.12, 0.31, 0.10, 0.00 and 0.18).
   - The fast switch from the mirror node to the bottom gates, at 1 um, rang with the mirror node near 600 MHz (7 to 8 dB above the node's low-frequency impedance at tt and ff_cold); at 8 um the peak is gone. Without the standing 2 uA, the replica's PMOS diode floated in slow mode and the model bench's operating point with every DAC bit high failed at ss_cold.
   - It is not merged because the extracted sign-off does not run through. In the whole sign-off run of its last cut, 2 of the 32 trim runs stopped on timestep too small at a rising clock edge in the search (ff_cold samples 1 and 7), as single runs had on each earlier cut (tt sample 2; ss_cold sample 5 and the system bench at ff_cold). On the deck of ff_cold sample 1, tying detect to vdd or the slow switches' gate line to vss with an ideal source let it run through, and so did trtol 1 or a step limit of 0.5 ns through the search; capacitors of 100 fF on either node did not. A breakpoint every 2.5 ns through the search let samples 1 and 7 run through and stopped sample 5 instead. The model bench's fast-mode operating point failed at ss_cold unless the replica's node, or detect and the slow switches' gate line, were given a nodeset, and its wake fit at ss_hot read a step of 7 uV, because the output at mid scale now sits at its power-down level (the branch reads the wake one DAC unit above mid scale, run at ss_hot and ss_cold only). trim_dc's second known case moved to 0.002 of a code (the branch moves shift2 to 32 uA, which was not run through).

7. **Attempt 6's mirror, changed by an inverter on fast_gate.** This is the built design (cells/loop.spice, layout/loop.tcl). The mirror and its switches are attempt 6's: the same bottom pair (20/1 um, 4 fingers) in both modes, wide-swing on ncas while fast with ncas's diode doubled behind a switch, and a standard cascode in slow mode (bottom gates on mirror_low, cascode gates of 10/0.5 um on mirror), with the fast switch to the bottom gates 8 um wide. The replica detector is gone. An inverter whose NMOS (0.5/0.5 um) outweighs its long PMOS (0.4/1 um) reads fast_gate itself, and two small inverters drive the fast and slow switches from it. It trips at 0.36 to 0.49 V of fast_gate over the ten corners, near an NMOS threshold as the tail switch's own cut-off is, so the change comes late in the ramp, with 0.5 uA (ss_cold) to 19.5 uA (ff, 1.26 V, 85 C) of the tail's fast current left. While fast is high every gate of the new logic sits at a rail through a conducting device, so the search sees no node in between.
   - Schematic loop with the frontend and bias, dark, no mismatch (a 5 us transient with fast falling at 1 us, at the ten corners): the change of out1 - out1r between the modes is -0.17 mV at tt, -0.14 at ss_hot, -0.38 at ss_cold, -0.19 at ff_cold, +0.03 and -0.02 mV with fast transistors at 85 C (1.26 and 1.14 V), and -0.35 to -0.13 mV at the other crossings. After fast falls out1 - out1r moves by at most 3.1 mV from its final value (ss_cold, upward; 1.9 mV at tt) and is within 0.13 mV of it 3.2 us after fast falls. An ideal switch at a fixed fast_gate level showed the trade: changed at 0.50 V, out1 - out1r at ss_cold dipped 7.8 mV below its fast-mode level; changed at 0.35 V, at ss_hot it rose 3.6 mV above it.
   - Extracted, in a whole sign-off run before the bench changes below: the offset after trim read 0.01 to 1.00 mV over the 31 of 32 trim runs that ended at the four corners, and 0.08 to 1.37 mV over the 8 samples at ff, 1.26 V, 85 C (signoff/ff_hot.toml). The loop's rows, eye, identical_bits, overload_output_mean and the system bench's rows were met.
   - Benches needed changes, none of which moves a row's limit. The trim at ff_cold sample 8 stopped on timestep too small at 755 ns, the clock edge on which the loop goes slow, at trtol 7; schematic trim runs of this design also stopped where the mirror changes topology. The trim and system benches now return to trtol 1 at search_end (740 ns), which let the ff_cold deck and the five schematic decks that had stopped run through, for under 1 % more time points (doc/notes/trim-tolerance-timestep.md). The noise bench at ss_cold and the model bench's transistor deck at ss_cold failed their operating points; nodesets that start the mode inverters in their slow state let both run. The model bench's wake fit at ss_hot found a step of under 0.1 mV, because the output at mid scale now sits at its power-down level: the wake is read four DAC steps above mid scale. trim_dc's second known case fell to 0.002 of a code: shift2 is 32 uA, which puts it at 0.76. After the crossing run, the dac bench got the same start for the mode inverters: most of its operating points at ss_hot_high and ss_cold_high had failed gmin and source stepping and taken ngspice's transient fallback, with the same step and range.
   - A soft drive, the slow switches straight from the first inverter and the fast ones through a long inverter, deepened the dip at ss_cold to 5.4 mV below the fast-mode level and stopped 9 of 16 schematic trim runs at ff_cold and ss_cold on timestep too small, against 6 of 32 at the four corners with the sharp drive at trtol 7 throughout (5 of them where the mirror changes topology, one in the supply ramp at tt); it was not kept. The loop as it was stopped 1 of the 15 schematic decks that had stopped with either drive (ss_cold sample 7, at 466 ns in the search).

## Fix

Attempt 7. The figures of the built design at the four sign-off corners, at ff, 1.26 V, 85 C and at the crossings are in the README and in doc/notes/crossings.md, each with the run that made it.
