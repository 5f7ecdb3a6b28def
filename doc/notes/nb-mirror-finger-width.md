# Current density of nb mirrors depends on finger width

The first booster sweeps at tt gave M5 0.88 mA where 0.75 mA was intended. M5 was drawn as 75 um in 8 fingers (9.4 um each), while the nb diode in the bias block is 10 um in 2 fingers (5 um each).

At L = 0.5 um and the nb gate voltage, a 9.4 um finger carries 11.6 uA/um against 9.9 uA/um for a 5 um finger, and a single 1 um finger only 7.9 uA/um. The kit's narrow-width effect is that strong at this length.

Every nb sink in the signal path now uses 5 um fingers (M5 is 75 um in 15 fingers, the post-amplifier tail 200 um in 40, the follower sinks 100 um in 20), which brought M5 to 0.75 mA. A block that mirrors nb must keep 5 um fingers to get 10 uA/um.
