# Replica filter feedthrough from the post-amplifier tail

In the first full-chain AC run at tt, the differential transimpedance rose 0.35 dB between 1 MHz and 10 MHz and then drooped by about 0.4 dB towards 1 GHz, so the ac bench read a low-frequency hump as peaking. The replica output out1r carried 8.5 ohm of transimpedance at 100 MHz against 330 ohm on out1.

The cause was the post-amplifier's tail, which moves by half the signal. It reaches out1r through the Cgs of the reference-side transistor (about 33 fF), and the 1 pF filter capacitor held out1r only to about 5 % of the tail swing. A decoupling capacitor on gb and a supply with no series resistance changed nothing, which ruled out the bias and supply paths.

We doubled the filter capacitor to 2 pF and halved its resistor to 2.5 kohm, which keeps the corner near 32 MHz. The hump fell to 0.28 dB and the filter's kT/C noise dropped from about 0.18 to 0.13 uA at the input.
