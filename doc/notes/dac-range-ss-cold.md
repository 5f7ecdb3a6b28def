# DAC range at ss_cold and under mismatch

The dac row is judged at tt only. Run at the other corners, the dac bench gives these figures.

| Corner | step_mv | range_mv | dnl_lsb | follower_gain |
|---|---|---|---|---|
| tt | 2.044 | 64.40 | 0.012 | 0.848 |
| ss_hot | 2.026 | 63.82 | 0.017 | 0.843 |
| ss_cold | 1.983 | 62.46 | 0.020 | 0.854 |
| ff_cold | 2.102 | 66.23 | 0.008 | 0.856 |

At ss_cold the range falls 0.5 mV under the 63 mV that the specification asks for at tt. The unit drops from 6.1 uA to 5.3 uA there, because pref sits below nb at ss_cold and above it at tt, and the weak-inversion reference sink at L = 0.5 um follows its drain voltage. The load resistor's rise at the wcs corner makes up only part of it.

Twenty mismatch samples at tt spread the mean step from 1.88 to 2.18 mV (sigma 0.069 mV) and the range from 59.3 to 68.6 mV. We expect most of that gain error to come from the nb diode and the reference sink, which are small devices in weak inversion. The largest single-code error was 0.35 of a step.

We left the design as it is. A range of 59 mV still covers about four sigma of the untrimmed offset budget, and the trim rows over corners and samples judge what the range is for. A wider reference sink in more 5 um fingers would halve its share of the gain error at the cost of about 50 uA.
