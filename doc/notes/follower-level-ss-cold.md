# Follower output level at ss_cold

With 1.25 mA in each follower (sinks of 125 um at L = 0.5 um on nb) and an 80 um follower, the chain's operating point at ss_cold put outp and outn at 0.247 V, under the 0.25 V that the limiting amplifier's input pair needs. At tt they sat at 0.37 V.

The follower's V_GS at this current density, with its body at vss, is about 0.6 V at ss_cold. We lowered the sinks to 1 mA (100 um, 20 fingers), which raised the outputs to 0.26 V in the operating point and to 0.30 V in the levels bench at ss_cold, and 0.41 V at tt. The smaller sinks also take about 10 fF of drain overlap off each output, so the bandwidth moved by less than 2 %.
