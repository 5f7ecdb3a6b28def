# Loop fast mode: corner, phase margin and offset step

The loop senses out1 against out1r through two NMOS followers into a current-mirror OTA (NMOS pair, PMOS mirrors with cascoded outputs, a cascoded NMOS return mirror) whose output integ drives M5's gate through a transmission gate. The OTA's currents and transconductance are the same in both modes. Only the capacitance on integ changes:

- Fast (fast high, pd low): integ carries M5's gate, the switches and the OTA's drains, about 0.22 pF. A buffer copies integ onto the 16.5 pF hold capacitor, which therefore follows the loop without loading it.
- Slow (fast low): the hold capacitor is joined to integ, 75 times the fast-mode capacitance.
- Power-down: the OTA and buffer are off, sink is pulled to vss and the hold capacitor stays joined to integ.

Because the loop's DC balance is set by the same devices at the same currents in both modes, the held offset cannot move at the switch, with or without mismatch. Only the buffer's error and the switches' charge land on integ, and the slow loop removes them.

## First cut and its cause

The first cut raised the tail from 0.5 uA to 90 uA for fast mode. Three things went wrong:

- At the fast current the stacked cascode of the return mirror fell into triode at integ's 0.45 V, so the two PMOS outputs saw different drains and the held offset moved by 1.9 to 4.3 mV at the switch.
- The fast tail had only 0.11 V at ss_hot, which left the fast corner at 8.4 MHz.
- The PMOS mirror nodes at the fast current, with 2 um long devices, put poles between 50 and 100 MHz and cost the phase margin (41.9 deg at ff_cold).

## Why not source degeneration

A degenerated pair (a tail on each side and a resistor between the sources, shorted in fast mode) keeps the currents too, but it turns any mismatch between the two tails into an offset of R dI/2 in slow mode only. For a ratio of 50 in transconductance this is (gm R/2) nVt dI/I, about 1.7 V times the tails' relative mismatch, so 0.3 % of mismatch gives 5 mV at the switch. A change of capacitance has no such term, so we switched the capacitance instead.

## Phase margin

With 8 uA in the pair and 1 to 5 mirrors the OTA gives 17 to 30 uS, so every internal node is small. What sets the fast-mode phase margin, in order:

- The PMOS diode nodes (5u/0.5u diode with two 1.4u outputs). At l = 1u the least margin was 56 deg at ff_cold with 1 mA, and at 0.5 um it is 63.6 deg.
- The cascodes' source nodes and the return mirror's turn node, each near 0.5 to 1 GHz.
- The sink transmission gate against M5's gate, near 1 GHz.

The followers at 4 uA sit above 1 GHz. In slow mode the switch to the hold capacitor must be wide (4u NMOS, 8u PMOS): with a 1u switch its resistance brought the slow-mode loop gain back to 0 dB near 19 MHz at ss_cold.

## Results

Schematic, bias and frontend of the power-down branch (scratch copies) with the loop and a 250 fF photodiode. Benches: loop_stability (slow and fast corners, phase margin, offsets), loop_settle, loop_wake and loop_startup.

| Figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| Slow corner, 0 to 1 mA (kHz) | 239 to 471 | 153 to 292 | 254 to 517 | 421 to 829 | 100 to 1000 |
| Fast corner, dark (MHz) | 18.4 | 12.8 | 21.5 | 27.8 | at least 12 |
| Least phase margin, both modes (deg) | 71.4 | 76.5 | 65.3 | 63.6 | at least 60 |
| Held offset change at the switch (mV, out1 - out1r) | 0.0001 | 0.004 | 0.002 | 0.001 | under 0.5 |
| Residual step after the switch (mV) | 0.02 | 0.24 | 0.58 | 0.11 | |
| Spike at the switch, about 1 ns (mV) | 9.2 | 8.2 | 9.8 | 10.2 | |
| Offset change, dark to 250 uA (mV) | 0.21 | 0.27 | 0.11 | 0.64 | under 2 |
| Settling, 1 mA to dark and back (us) | 2.9 | 4.6 | 3.3 | 1.7 | at most 10 |
| Wake to within 0.7 mV (ns) | 941 | 1810 | 1278 | 464 | 500 |
| Start-up to within 0.35 mV (ns) | 144 | 196 | 223 | 173 | about 150 at ss_cold |

The slow-mode offset change with light and the dark offset (1.2 to 3.7 mV on out1 - out1r) are systematic and the same in both modes, so the trim removes the dark part.

## Open points

- Wake misses at three corners. At wake, sink comes back from vss and takes integ down to about 0.27 V, because integ carries only M5's gate in fast mode. The buffer copies that dip onto the hold capacitor and has not caught up (2.7 mV behind at ss_hot) when fast falls 320 ns later, so out1 - out1r steps by about 3 mV and settles with the slow corner. A 40 uA buffer was tried: its copy error in the dark grew to 0.9 mV and the hold still lagged by 6 mV at ss_hot, so it was not kept. Holding the capacitor through the wake, instead of tracking, would suit the wake but not the start-up, where it begins at 0 V, and the loop has no input that tells the two apart.
- Start-up takes 223 ns at ss_cold against about 150 ns, and 196 ns at ss_hot.
- The buffer's own offset (0.1 to 0.3 mV in the dark, 1 to 2 mV at 1 mA) adds a slow transient at the switch. Under mismatch it will be larger; no mismatch run was made.
- The noise of the loop in slow mode was not simulated.
- Power is now constant: about 30 uA in both modes.
