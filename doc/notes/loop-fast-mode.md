# Loop fast mode: three cuts

The average-photocurrent loop must be fast through start-up, the trim and a short window after done, and slow while data flow. Whatever the change of speed does to the loop's held offset arrives after the trim, because the trimmed offset is read after it. Three cuts were drawn up. Figures are from the schematic unless a line says otherwise.

## First cut: tail current switched, cascoded mirrors

A current-mirror OTA behind two NMOS followers raised its tail from 0.5 uA to 90 uA for fast mode.

- At the fast current the return mirror's stacked cascode fell into triode at integ's 0.45 V, so the held offset moved by 1.9 to 4.3 mV on out1 - out1r at the switch.
- The fast tail had 0.11 V at ss_hot, which left the fast corner at 8.4 MHz, and the mirror poles between 50 and 100 MHz cost the phase margin (41.9 deg at ff_cold).

## Second cut: capacitance switched, buffered hold capacitor

The OTA's currents stayed the same in both modes. Fast mode took a 22.6 pF hold capacitor off integ and a buffer kept it at integ's voltage, so that joining it again at the switch moved nothing.

- The switches between M5's gate and the hold capacitor put their thermal noise on M5's gate up to about 2 GHz. The receiver's noise bench read 24 % (tt) and 39 % (ss_cold) added by the loop, against 5 %.
- In the receiver's trim bench with mismatch, the buffer's offset moved the output by 4.9 and 5.9 mV when the hold capacitor joined integ (samples 1 and 2 at tt), and start-up took 187 to 199 ns at tt against 200 ns.

## Third cut: folded cascode, currents switched behind a ramp (as built)

cells/loop.spice: two NMOS followers, an NMOS pair into a folded cascode with a cascoded NMOS mirror, and 15 pF on M5's gate itself, with no switch in series. Every current of the transconductor (tail, PMOS sources and both cascode biases) is a slow sink from nb plus a fast one behind a switch, so all devices keep their places in saturation in both modes. The slow tail is about 2 uA: at 0.6 uA the deep weak inversion of the mirror left 2.4 mV on out1 - out1r at ss_hot between the modes, at 2 uA 0.3 mV.

A step of the fast currents still kicked the integrator: as they fall, the mirror node discharges later than the direct side, and 3 to 5 mV reached out1 - out1r (kick bench, bias, frontend and loop, fast falling at 1 us). A capacitor from the fold to the integrator traded the kick for a dip of the other sign and was not kept. The switches' gate, fast_gate, therefore rises at once but falls over about 1 us, so the currents leave gradually and the loop follows its own change of offset. The largest excursion is then 0.5 to 1.0 mV on out1 - out1r, and the output settles within about 2 us. Benches that read the trimmed offset or send data after the switch wait that long. The trim and system benches stop the clock meanwhile, since the FSM holds without it.

M5's gate stays on the integrator in power-down. M1's gate is then at vss, so M5 has no path from vdd and carries only photocurrent beside the clamp, and at the wake the integrator needs no charge back. The loop wakes slow: a fast window after the wake would end in the same 2 us settling, which the 500 ns wake row cannot absorb.

| Figure, schematic | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Slow corner, 0 to 1 mA (kHz) | 357 to 702 | 211 to 406 | 430 to 868 | 696 to 1360 |
| Fast corner, dark (MHz) | 10.3 | 6.3 | 12.0 | 17.4 |
| Least phase margin (deg) | 76.9 | 83.2 | 75.5 | 70.1 |
| out1 - out1r change between modes (mV) | 0.28 | 0.16 | 0.35 | 0.22 |
| Largest excursion after fast falls (mV) | 0.53 | 0.74 | 0.99 | 0.72 |

The fast corner stays under 12 MHz at tt and ss_hot. Light taken in the 80 ns window then leaves a residue that the slow loop removes within the 2 us wait, and the rows on the light (overload, overload_output_mean, identical_bits) read after it.
