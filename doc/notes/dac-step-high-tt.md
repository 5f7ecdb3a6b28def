# DAC step too large at tt

The first dac bench run on the whole afe at tt gave step_mv = 2.82 and range_mv = 88.7, against the specification's 1.9 to 2.1 mV step. The local reference carried 66.6 uA, so a unit was 8.3 uA.

Two things put it there. The post-amplifier's 219 ohm load with the pair's ro gives about 200 ohm and the followers' DC gain is 0.848, so 1.025 mV a unit at the output needs about 6.1 uA, not the 7.1 uA first estimated. The reference sink was also a single 6 um finger, whose density is above that of the nb diode's 5 um fingers, and its drain sits at pref, about 70 mV above nb at tt, which adds current through DIBL at this length.

The reference sink is now one 4.9 um finger and the unit diode holds nine units. The dac bench at tt gives step_mv = 2.044, range_mv = 64.4 and follower_gain = 0.848.
