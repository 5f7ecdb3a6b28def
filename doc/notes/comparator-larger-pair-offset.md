# Larger comparator pair raised the offset

From the 64 um by 0.5 um pair with a 4 um tail (0.88 mV over 20 samples at tt, 0.97 mV at ff_cold), three changes were tried to reach 0.6 mV at tt and 0.8 mV at the worst corner. None did, and the 64 um pair was kept.

| Change | tt sigma (mV) | ff_cold sigma (mV) |
|---|---|---|
| pair 96 um by 0.5 um, tail 6 um | 0.90 | 1.03 |
| pair 48 um by 1 um, tail 6 um | 1.06 | 1.22 |
| latch PMOS at L = 1 um | run failed | 2.17 |

Runs that kept mismatch on one group at a time put the 64 um pair near 0.64 mV, the latch PMOS near 0.37 mV and the latch NMOS near 0.26 mV at tt, against 0.55 mV for the pair from its Vth spread alone. A larger pair lowers its own share, but its drain capacitance and the stronger tail that keeps the decision time raise the latch's share by more. The long latch PMOS turns on later and slower. At tt, 14 of its 20 runs found no trip point within the fine ramp, so that corner gave no figure.

The offset still meets the specification's 1.3 mV at every corner. Reaching the 0.8 mV target will take more gain ahead of the latch, for example a separate integrating preamplifier stage, rather than more pair area.
