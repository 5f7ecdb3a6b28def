# Post-amplifier outputs loaded by the pair's strips

The first drawn postamp used the kit's transistor cells as generated, with a Metal1 and a Metal2 strip over the full width of every source and drain. `signoff extract signoff/postamp.toml postamp` then gave 13.8 fF from outn to tail and 14.2 fF from outp to tail, about 19 fF on each output in all. At the post-amplifier's 219 ohm loads that is a large share of the budget for the output pole.

The cause is the side walls of the strips. Each drain strip runs 5 um beside two tail strips at 0.25 um spacing, on two metals.

We removed the Metal2 from the pair's strips and strap them with Metal2 across the fingers instead, which gave 6.9 and 7.0 fF to tail. We then cut the contacts to 60% of the finger width (pair_cov in layout/postamp.tcl), which gave 4.8 and 4.9 fF. Each output now carries 7.3 fF (outn) and 7.5 fF (outp) of extracted wiring in all, and the block's wiring_fF is 95 fF, most of it on tail and nb.

The block bench (benches/postamp_block.sp, extracted) gives a gain of 1.82 at 100 MHz at tt, unchanged from the schematic, and a bandwidth of 4.21 GHz at tt and 3.92 GHz at ss_hot, against 4.64 and 4.38 GHz on the schematic.

In the receiver's ac bench at ss_hot, with the extracted postamp and everything else from the schematic, the differential bandwidth was 3.15 GHz against 3.29 GHz with the schematic postamp, and the post-amplifier pole 6.1 GHz against 6.6 GHz. That run printed these figures but was voided, because the bench reads the pair's operating point by schematic device names.
