# DAC step after the post-amplifier load change

The post-amplifier's loads went from 219 to 160 ohm when its current was raised for bandwidth, and the dac bench at tt then gave step_mv = 1.49 and range_mv = 46.9.

The reference sink is now one 6.5 um finger (about 70 uA) and the local PMOS mirror 11 um a side, which keeps the PMOS at the same current density. A first try at 6.75 um gave step_mv = 2.13, above the window. The dac bench at tt gives step_mv = 2.053, range_mv = 64.7, half_lsb = 0.491 and follower_gain = 0.851.
