# Comparator offset that followed the last decision

The first comparator had a NOR SR latch straight on the StrongARM outputs lp and ln. At tt with no mismatch the comparator bench gave offset_mv = -0.40, where a symmetric circuit should land within the 25 uV resolution of zero.

Each NOR gate loads one latch output, and only the gate whose output is about to switch adds its Miller charge. With q low, the NOR on ln flips at the next 1 and the NOR on lp does not, so the two outputs saw different loads depending on the stored bit.

Both outputs now drive a kit inverter of their own, which sit in the same state at every evaluation, and a NAND SR latch follows the inverters. The same run then gave offset_mv = 0.000.
