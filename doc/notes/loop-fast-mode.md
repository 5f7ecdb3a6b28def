# Loop fast mode: corner, phase margin and offset step

The loop senses out1 against out1r through two NMOS followers into a current-mirror OTA (NMOS pair, PMOS mirrors with cascoded outputs, a cascoded NMOS return mirror) whose output integ drives M5's gate through a transmission gate. The OTA's currents and transconductance are the same in both modes. Only the capacitance on integ changes:

- Fast (fast high, pd low): integ carries M5's gate, the switches, the OTA's drains, the buffer's gate and a 47 fF lead capacitor, about 0.35 pF with wiring. A buffer copies integ onto the 22.6 pF hold capacitor, which therefore follows the loop without loading it.
- Slow (fast low): the hold capacitor is joined to integ, about 65 times the fast-mode capacitance.
- Power-down: the OTA and buffer are off, sink is pulled to vss and the hold capacitor stays joined to integ.
- Wake: the hold capacitor leaves integ at once, but the buffer drives it only when armed has risen, about 150 ns after pd falls. The hold capacitor therefore keeps its value through the dip of integ that M5's discharged gate causes, and the buffer only closes the last few tenths of a mV. The arming capacitor sits on vdd, so at power-up armed rises with the supply and the hold capacitor is charged from the start.

Because the loop's DC balance is set by the same devices at the same currents in both modes, the held offset does not move at the switch, with or without mismatch. Only the buffer's error and the switches' charge land on integ, and the slow loop removes them.

## First cut and its cause

The first cut raised the tail from 0.5 uA to 90 uA for fast mode. Three things went wrong:

- At the fast current the stacked cascode of the return mirror fell into triode at integ's 0.45 V, so the two PMOS outputs saw different drains and the held offset moved by 1.9 to 4.3 mV at the switch.
- The fast tail had only 0.11 V at ss_hot, which left the fast corner at 8.4 MHz.
- The PMOS mirror nodes at the fast current, with 2 um long devices, put poles between 50 and 100 MHz and cost the phase margin (41.9 deg at ff_cold).

## Why not source degeneration

A degenerated pair (a tail on each side and a resistor between the sources, shorted in fast mode) keeps the currents too, but any mismatch dI between the two tails becomes an offset of R dI/2 in slow mode only. For a transconductance ratio of 50 this is about (gm R/2) nVt dI/I, roughly 1.7 V times the tails' relative mismatch, so 0.3 % of mismatch moves the held offset by 5 mV at the switch. A change of capacitance has no such term, so we switched the capacitance instead.

## Phase margin

The OTA gives 25 to 45 uS, so every internal node is small, and the layout's wiring is a large part of each. What sets the fast-mode phase margin, in order:

- The PMOS diode nodes (5u/0.5u diodes with 2.2u outputs). At l = 1u the least margin on the schematic was 56 deg at ff_cold with 1 mA, and at 0.5 um it rose to 63 deg.
- The wiring of the extracted layout, 25 to 35 fF on each of diode, diode_r, turn, shift and shift_r, which took the least margin from 59 to 46 deg.
- The cascodes' source nodes and the return mirror's turn node, near 0.5 to 1 GHz on the schematic.
- The sink transmission gate against M5's gate, near 1 GHz.

A 47 fF capacitor from shift to integ puts a zero near 60 MHz, which brings the extracted margin back to 61 deg at ff_cold. It also loads integ, so the mirror ratio went from 1.5 to 2.2 over 5 and the hold capacitor from 16.5 to 22.6 pF to keep both corners. The followers carry 8 uA, which puts their pole above 500 MHz with the wiring. In slow mode the switch to the hold capacitor must be wide (4u NMOS, 8u PMOS): with a 1u switch its resistance brought the slow-mode loop gain back to 0 dB near 19 MHz at ss_cold.

## Results

Bias and frontend of the power-down branch (scratch copies) with the loop and a 250 fF photodiode, schematic and extracted loop (signoff's extraction, capacitance only). Benches: loop_stability, loop_settle, loop_wake, loop_startup and loop_noise.

| Figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| Slow corner, 0 to 1 mA, schematic (kHz) | 270 to 529 | 172 to 328 | 284 to 588 | 463 to 908 | 100 to 1000 |
| Slow corner, 0 to 1 mA, extracted (kHz) | 268 to 526 | 171 to 327 | 283 to 585 | 460 to 902 | 100 to 1000 |
| Fast corner, dark, schematic (MHz) | 22.2 | 15.6 | 25.4 | 33.0 | at least 12 |
| Fast corner, dark, extracted (MHz) | 17.3 | 12.2 | 19.7 | 25.7 | at least 12 |
| Least phase margin, both modes, schematic (deg) | 81.7 | 87.0 | 78.5 | 74.5 | at least 60 |
| Least phase margin, both modes, extracted (deg) | 69.6 | 76.4 | 66.2 | 61.1 | at least 60 |
| Held offset change at the switch, DC, extracted (mV) | 0.0002 | 0.002 | 0.00001 | 0.001 | under 0.5 |
| Held offset change at the switch, transient, extracted (mV) | 0.0007 | 0.006 | 0.0001 | 0.0009 | under 0.5 |
| Largest step after the switch, from 20 ns on, extracted (mV) | 0.38 | 0.24 | 0.05 | 0.56 | |
| Spike at the switch, about 1 ns, extracted (mV) | 12.2 | 10.4 | 12.1 | 13.9 | |
| Offset change, dark to 250 uA, extracted (mV) | 0.16 | 0.24 | 0.10 | 0.26 | under 2 |
| Settling, 1 mA to dark and back, extracted (us) | 2.6 | 4.1 | 3.1 | 1.5 | at most 10 |
| Wake to within 0.7 mV, extracted (ns) | 321 | 324 | 326 | 321 | 500 |
| Start-up to within 0.35 mV, schematic (ns) | 221 | 281 | 293 | 159 | about 150 at ss_cold |
| Start-up to within 0.35 mV, extracted (ns) | 254 | 336 | 338 | 179 | about 150 at ss_cold |
| Hold behind integ when fast falls after start-up, extracted (mV) | 0.27 | 2.4 | 6.0 | 0.57 | |
| Noise added, loop against sink on 1 F, schematic (%) | 30.8 | 28.6 | 48.1 | 33.3 | at most 5 |
| Noise added, loop against sink on 1 F, extracted (%) | 27.1 | 24.8 | 41.2 | 30.0 | at most 5 |

The DC offset change comes from operating points in each mode, the transient one from out1 - out1r just before fast falls and 4 us later. The wake time is set by the spike at the return to slow, 320 ns after pd falls. The dark offset (0.2 to 1.7 mV on out1 - out1r) and its change with light are the same in both modes, so the trim removes the dark part. M5's gate reaches 0.69 V at 1 mA at ss_hot, inside the OTA's output range.

CPU seconds per run and corner (schematic, extracted): loop_stability 6, 8; loop_settle 11.5, 13.5; loop_wake 4.7, 5.5; loop_startup 2.4, 3; loop_noise 1.2, 1.8.

## Layout

The cell is 188 um by 105 um (19,708 um2). Every device is one finger in a single row, NMOS to the left of PMOS, with gates rising to a Metal3 channel above the row and sources and drains falling to one below. A net in both channels is joined by a Metal4 spine at the middle of its terminals. The pair is drawn A B B A, the buffer pair A B B A A B B A, and the followers side by side at the pin edge. The hold capacitor is 24 squares of cap_cmim (the generator stops at 30 um) over the row, their bottom plates abutting on vss and their top plates under one TopMetal1 sheet. The arming, copy and lead capacitors stand in a column to its right.

Every pin is on Metal3 at the left edge, x = 0, given from the cell's lower edge:

| Pin | y (um) |
|---|---|
| sink | 4.2 |
| nb | 20.2 |
| vss | 33.6 |
| out1 | 34.4 |
| out1r | 35.2 |
| pd | 36.8 |
| fast | 38.4 |
| vdd | 45.6 |

## Open points

- Noise is 25 to 48 % over the held reference, against at most 5 %. In slow mode M5's gate reaches the hold capacitor through two transmission gates in series (integ to sink, integ to hold), and their thermal noise reaches M5's gate unfiltered up to about 2 GHz, where 0.15 pF of gate ends it. Both experiments were run on the schematic at tt and ss_cold. With 1.33 pF of cap_cmim on sink the noise added fell to 4.2 and 5.2 %, and with the integ-to-sink gate ten times wider it fell only to 17 and 28 %, because the gate to the hold capacitor stays in series. A fixed capacitor of about 1.5 pF on sink would need a fast-mode transconductance about 5 times larger and, to keep the slow corner, either a hold capacitor of about 120 pF or a transconductance switch of about 5 to 1, whose tail mismatch would move the held offset by about 1 mV (one sigma, for 0.8 % between the tails) at the switch. We have not chosen between them.
- Start-up misses about 150 ns at ss_cold (293 ns schematic, 338 ns extracted) and ss_hot. The hold capacitor charges through the buffer while the loop starts, and the buffer's input device on integ disturbs the loop by about 1 mV until it leaves slewing. After start-up the hold capacitor is still 6 mV behind at ss_cold when fast falls, which leaves 0.25 mV on out1 - out1r 2.3 us later.
- A 40 uA buffer without the arming delay was tried first: its copy error in the dark grew to 0.9 mV and the hold capacitor still lagged by 6 mV at ss_hot when fast fell after a wake, so the wake took 2.6 us.
- The buffer draws 57 uA at tt in both modes, so the loop takes about 90 uA.
- No mismatch run was made. The held offset at the switch does not depend on mismatch, but the buffer's random offset (several tenths of a mV) adds to the step after the switch and the wake.
- The fast corner at ss_hot is 12.2 MHz on the extracted layout, 2 % above its target, and the block row's lower limit is set there.
