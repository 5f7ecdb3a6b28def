# Loop fast mode: corner, phase margin and offset step

The loop senses out1 against out1r through two NMOS followers into a current-mirror OTA (NMOS pair, PMOS mirrors with cascoded outputs, a cascoded NMOS return mirror) whose output integ drives M5's gate through a transmission gate. The OTA's currents and transconductance are the same in both modes. Only the capacitance on integ changes:

- Fast (fast high, pd low): integ carries M5's gate, the switches, the OTA's drains and the buffer's gate, about 0.25 pF. A buffer copies integ onto the 16.5 pF hold capacitor, which therefore follows the loop without loading it.
- Slow (fast low): the hold capacitor is joined to integ, about 65 times the fast-mode capacitance.
- Power-down: the OTA and buffer are off, sink is pulled to vss and the hold capacitor stays joined to integ.
- Wake: the hold capacitor leaves integ at once, but the buffer drives it only when armed has risen, about 150 ns after pd falls. The hold capacitor therefore keeps its value through the dip of integ that M5's discharged gate causes, and the buffer only closes the last few tenths of a mV. The arming capacitor sits on vdd, so at power-up armed rises with the supply and the hold capacitor is charged from the start.

Because the loop's DC balance is set by the same devices at the same currents in both modes, the held offset cannot move at the switch, with or without mismatch. Only the buffer's error and the switches' charge land on integ, and the slow loop removes them.

## First cut and its cause

The first cut raised the tail from 0.5 uA to 90 uA for fast mode. Three things went wrong:

- At the fast current the stacked cascode of the return mirror fell into triode at integ's 0.45 V, so the two PMOS outputs saw different drains and the held offset moved by 1.9 to 4.3 mV at the switch.
- The fast tail had only 0.11 V at ss_hot, which left the fast corner at 8.4 MHz.
- The PMOS mirror nodes at the fast current, with 2 um long devices, put poles between 50 and 100 MHz and cost the phase margin (41.9 deg at ff_cold).

## Why not source degeneration

A degenerated pair (a tail on each side and a resistor between the sources, shorted in fast mode) keeps the currents too, but any mismatch dI between the two tails becomes an offset of R dI/2 in slow mode only. For a transconductance ratio of 50 this is about (gm R/2) nVt dI/I, roughly 1.7 V times the tails' relative mismatch, so 0.3 % of mismatch moves the held offset by 5 mV at the switch. A change of capacitance has no such term, so we switched the capacitance instead.

## Phase margin

With 8 uA in the pair and 1.5 to 5 mirrors the OTA gives 18 to 32 uS, so every internal node is small. What sets the fast-mode phase margin, in order:

- The PMOS diode nodes (5u/0.5u diode with two 1.5u outputs). At l = 1u the least margin was 56 deg at ff_cold with 1 mA, and at 0.5 um it is 63 deg.
- The cascodes' source nodes and the return mirror's turn node, each near 0.5 to 1 GHz.
- The sink transmission gate against M5's gate, near 1 GHz.

The followers at 4 uA sit above 1 GHz. In slow mode the switch to the hold capacitor must be wide (4u NMOS, 8u PMOS): with a 1u switch its resistance brought the slow-mode loop gain back to 0 dB near 19 MHz at ss_cold.

## Results

Schematic, bias and frontend of the power-down branch (scratch copies) with the loop and a 250 fF photodiode. Benches: loop_stability, loop_settle, loop_wake, loop_startup and loop_noise.

| Figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| Slow corner, 0 to 1 mA (kHz) | 255 to 502 | 163 to 311 | 271 to 553 | 447 to 880 | 100 to 1000 |
| Fast corner, dark (MHz) | 18.2 | 12.9 | 21.7 | 27.3 | at least 12 |
| Least phase margin, both modes (deg) | 70.5 | 76.3 | 64.8 | 63.2 | at least 60 |
| Held offset change at the switch, DC (mV, out1 - out1r) | 0.0002 | 0.003 | 0.00002 | 0.001 | under 0.5 |
| Held offset change at the switch, transient (mV) | 0.000003 | 0.003 | 0.001 | 0.001 | under 0.5 |
| Largest step after the switch, from 20 ns on (mV) | 0.07 | 0.24 | 0.41 | 0.004 | |
| Spike at the switch, about 1 ns (mV) | 7.7 | 6.4 | 7.0 | 9.0 | |
| Offset change, dark to 250 uA (mV) | 0.21 | 0.27 | 0.11 | 0.61 | under 2 |
| Settling, 1 mA to dark and back (us) | 2.9 | 4.6 | 3.3 | 1.7 | at most 10 |
| Wake to within 0.7 mV (ns) | 320 | 321 | 323 | 320 | 500 |
| Start-up to within 0.35 mV (ns) | 239 | 306 | 335 | 175 | about 150 at ss_cold |
| Hold behind integ when fast falls after start-up (mV) | 0.14 | 1.9 | 5.3 | 0.01 | |
| Input-referred noise, loop against sink on 1 F (nA) | 841 / 644 | 859 / 669 | 827 / 562 | 809 / 608 | at most 5 % more |

The DC offset change comes from operating points in each mode, the transient one from out1 - out1r just before fast falls and 4 us later. The wake time is set by the spike at the return to slow, 320 ns after pd falls. The dark offset (1.4 to 3.1 mV on out1 - out1r) and its change with light are the same in both modes, so the trim removes the dark part.

CPU seconds per run and corner: loop_stability 5, loop_settle 9.5, loop_wake 4, loop_startup 2, loop_noise 1.1.

## Open points

- Noise is 28 to 47 % over the held reference, against at most 5 %. In slow mode M5's gate reaches the hold capacitor through the 4u/8u transmission gate, and that resistance's thermal noise reaches M5's gate unfiltered up to about 2 GHz, where 0.15 pF of gate ends it. To stay within 5 % the series resistance would have to be under about 60 ohm, or M5's gate would need about 1.3 pF of its own. Neither fits a fast mode built on 0.25 pF. The likely way out is a mix: a fixed capacitance of about 1.5 pF on sink, a capacitance ratio near 10, and a transconductance ratio near 7, whose tail mismatch is then multiplied by 6 rather than 50. We have not tried it.
- Start-up misses about 150 ns at ss_cold (335 ns) and ss_hot (306 ns). The hold capacitor charges through the buffer while the loop starts, and the buffer's input device on integ disturbs the loop by about 1 mV until it leaves slewing. After start-up the hold capacitor is still 5.3 mV behind at ss_cold when fast falls, which the slow loop removes within about 3 us.
- The buffer draws 57 uA at tt in both modes, so the loop takes about 80 uA.
- No mismatch run was made. The held offset at the switch does not depend on mismatch, but the buffer's random offset (several tenths of a mV) adds to the step after the switch and the wake.
