# Slow start-up through the nb filter

The first trim run on the full receiver at tt printed startup_ns = 300, the whole window. The output common mode fell from 575 mV to 398 mV and the differential output crept up by 30 mV over 300 ns, with a time constant near 80 ns. The cause was the filter on nb in the bias block: 20 kohm into 1 pF was sized against the filter's own capacitor, but every mirror in the receiver hangs its gate on nb (the input sinks, the post-amplifier tail, the followers' sinks and the DAC reference), which adds about 5 pF more.

The filter resistor is now 2 kohm. The same trim bench gives startup_ns = 45 ns at tt, and the noise bench gives irn_ua = 0.862 against 0.853 before, since the corner of about 13 MHz still keeps the reference diode's noise out of most of the 3 GHz band.
