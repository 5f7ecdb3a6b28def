# Post-amplifier tail near triode

The levels bench on the first cut gave the post-amplifier tail 9.8 mV above saturation at ss_hot (vds 227 mV against vdsat 218 mV), and 40 mV at ss_cold. The tail sits at out1 minus the pair's V_GS, and out1 sat 280 mV below vdd at ss_hot because M1's 0.71 mA ran through R_D.

M1 now carries 0.35 mA (M1 25 um, M5 35 um), so the drop on R_D is about half and out1 sits near 1.0 V at ss_hot. The pair runs at 1.5 mA a side, which raises its V_GS, and the levels bench gives the tail 78 mV above saturation at ss_hot, 109 mV at ss_cold, 188 mV at tt and 296 mV at ff_cold. The project row margin_tail now asks for 50 mV.
