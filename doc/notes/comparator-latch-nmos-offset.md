# Comparator offset from the latch NMOS

With the reset race removed, the comparator still gave an offset sigma of 1.43 mV over 20 samples at tt. A 5 mV gate shift on one device at a time showed the latch NMOS (4 um by 0.5 um) moving the trip point by 0.22 mV per mV, about 0.86 mV rms of input-referred offset, more than the pair's 0.64 mV. The PMOS pair gives the NMOS latch a gain of only about 4.5 before regeneration.

A longer latch NMOS (8 um by 1 um) engages later and has a quarter of the Vth spread, and a wider pair (64 um by 0.5 um, 32 um2) runs nearer weak inversion for more gain at the same area. A 4 um by 0.5 um tail sets the trade between that gain and speed. The sensitivity estimate is then 0.67 mV at tt. Over 20 samples the sigma is 0.88 mV at tt, 0.79 mV at ss_hot, 0.58 mV at ss_cold and 0.97 mV at ff_cold, and a 1 mV decision takes 3.0 ns at tt and 4.0 ns at ss_hot.
