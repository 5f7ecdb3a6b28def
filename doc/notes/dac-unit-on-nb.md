# DAC unit sink taken straight from nb

The first cut of trim_dac mirrored each unit from nb with a 0.71 um by 0.5 um NMOS, meant to carry 7.1 uA at the nb density of 10 uA/um. A DC sweep of the cell alone against resistive loads at tt gave 4.8 uA a unit.

nb sits near 0.42 V at tt, in weak inversion, and at L = 0.5 um the kit's narrow-width effect is strong there. A 0.71 um device carries only about 7 uA/um. In weak inversion the unit's gm/ID is also near 25, so the 3.9 mV·um threshold mismatch of such a small device would have given about 14 % per unit.

The units are now 2.4 um by 2 um (gm/ID near 10, about 2 % mismatch a unit) and mirror a local diode of nine such units. That diode is fed through a 1:1 PMOS mirror from one nb sink drawn as a single finger close to the 5 um fingers of the nb diode in the bias block. The binary ratios then hold within 1 % at every bit, at tt and ss_cold.
