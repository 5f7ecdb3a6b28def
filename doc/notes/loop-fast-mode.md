# Loop fast mode: corner, phase margin and offset step

The loop senses out1 against out1r through two NMOS followers into a current-mirror OTA (NMOS pair, PMOS mirrors, a cascoded NMOS mirror for the return path) that charges a 3 pF cap_cmim on integ. A transmission gate joins integ to sink, which carries a further 1.5 pF so that M5's gate sees a large capacitance at every frequency and the switch's noise stays small. Fast mode raises the tail from about 0.5 uA to about 90 uA and the follower sinks from about 1 uA to about 10 uA, so the same devices carry the signal in both modes.

Slow mode meets its targets on the schematic at all four corners. Fast mode does not yet.

## Results

Figures from benches/loop_stability.sp and benches/loop_settle.sp through a scratch configuration (bias, the frontend with M5's gate on a sink pin, and the loop), schematic.

| Corner | Slow corner, dark to 1 mA | Fast corner, dark | Least phase margin | Offset step, fast to slow (out1 - out1r) | Settling, 1 mA to dark |
|---|---|---|---|---|---|
| tt | 234 to 450 kHz | 14.3 MHz | 53.5 deg | 3.0 mV | 3.2 us |
| ss_hot | 140 to 262 kHz | 8.4 MHz | 66.4 deg | 4.3 mV | 5.3 us |
| ss_cold | 326 to 630 kHz | 15.3 MHz | 47.2 deg | 2.7 mV | 2.7 us |
| ff_cold | 465 to 884 kHz | 23.5 MHz | 41.9 deg | 1.9 mV | 1.7 us |

The least phase margin is always a fast-mode case at 250 uA or 1 mA. Slow mode keeps at least 76 deg.

## Cause

- At the fast current the stacked NMOS cascode mirror needs more than integ's 0.45 V at tt, so the output cascode falls into triode (0.10 V across it at tt against 0.21 V needed). The PMOS output of the direct path then sees 0.7 V while the one of the return path sees 0.45 V, and their mismatch in current is read as 2 to 4 mV of input offset. In slow mode both mirrors work in weak inversion with room to spare, and the offset is under 1 mV.
- The fast tail sits on nb's overdrive (about 0.2 V for every mirror on nb), and at ss_hot the followers and the pair leave it only 0.11 V.
- The PMOS mirror nodes and the cascode's input node add poles between 50 and 100 MHz at the fast current, which cost the phase margin at ss_cold and ff_cold.

## Fix (open)

We will try a low-voltage cascode on the return mirror biased from its own fast- and slow-scaled branch, so that the return node sits at integ's level and both PMOS outputs see the same drain voltage. The fast tail needs either more room (wider followers) or a tail on a mirror of lower overdrive. A trial with 4 um followers and a 20 um pair reached 10.8 MHz at ss_hot but lost phase margin (29 deg at ff_cold), so it was not kept.
