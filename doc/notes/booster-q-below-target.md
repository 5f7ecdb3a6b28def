# Booster Q below its target

The input pair was planned at Q near 1 at tt. With M4 as a 425 ohm rppd, M1 at 40 um and M2 at 20 um, the booster bench fits Q = 0.72 at tt and 0.71 to 0.73 over the four corners, and sweeps of R_B from 280 to 800 ohm, M2 from 20 to 40 um and M1 from 30 to 60 um never took it above 0.76.

The cause is Cgs1. It sits between in and bst, and bst moves by -A times in, so it loads the input with Cgs1 (1 + A), about 100 fF at A = 2. Raising A to lift Q raises that load as well. A larger R_B also drops bst, and at 680 ohm in falls to 0.20 V at ss_hot, which would leave M5 out of saturation.

We kept the damped pair. The receiver's response is then flat (0.28 dB of peaking at tt, 0.31 dB at ff_cold) and its bandwidth is 3.3 GHz at ss_hot. The 4.2 GHz target and the 4 GHz stretch row are not met. The next step is more gain around the pair, or a smaller out1 load, rather than more Q.
