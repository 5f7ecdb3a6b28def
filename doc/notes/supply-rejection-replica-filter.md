# Supply ripple through the replica filter

The first supply bench run (1 V of AC on the bench's supply source behind its 1 ohm, photodiode dark, schematic) gave supply_rejection_db = +2.2 dB at tt, worst near 300 MHz, against the project's limit of -20 dB from 1 MHz to 1 GHz. The replica filter's 2 pF returned to vss, so above its 32 MHz corner outr stood still while out1 rode on vdd through R_D.

Returning the capacitor to vdd was not enough, and two more causes showed once it was done:

- M1's current follows vdd, because in rides on vdd through the booster and M5's output resistance. out1 then carries only 0.84 of the ripple at 100 MHz on the first cut (0.93 after the resizing for bandwidth), while a capacitor to vdd makes outr carry all of it.
- out1 lags vdd behind its own pole, by 17 degrees at 1 GHz on the first cut, and outr does not.

The attempts, all from the supply bench on the schematic:

| Attempt | tt | ss_hot | Notes |
|---|---|---|---|
| First cut, capacitor to vss | +2.2 dB | | -6.5 dB at 10 MHz, +2.0 dB at 100 MHz |
| Capacitor to vdd, first-cut sizes | -6.6 dB | -5.9 dB | worst at 1 GHz, -12.8 dB at 100 MHz (tt) |
| Capacitor to vdd, resized stage | -11.3 dB | -10.5 dB | worst at 1 GHz, -21.7 dB at 100 MHz (tt), -12.1 dB at ff_cold |
| Capacitor split 0.93 to a copy of vdd through 158 ohm, 0.07 to vss | -27.9 dB | -27.3 dB | bandwidth at ss_hot fell from 3.70 to 3.56 GHz |
| Split, with the copy of vdd made stiff | -27.7 dB | -26.7 dB | worst at 1 GHz |
| As built, after the faster booster couplings | -29.7 dB | -29.1 dB | worst near 25 MHz |

The split sets the ripple on outr to the 0.93 that out1 carries, and the resistance into the copy of vdd gives outr the same lag as out1. With the resistance in series with the 1.86 pF alone, outr was no longer a firm AC ground above 1 GHz, the tail's signal reached it through the reference device's Cgs (as in the replica filter feedthrough note) and the bandwidth fell by 4 %. The copy of vdd is now its own node, ripple, made of 40 ohm from vdd and 0.5 pF to vss (a 20 ps lag), so outr sits behind 1.86 pF on a node whose impedance is near 25 ohm at 3 GHz. Bandwidth at ss_hot is 3.67 GHz against 3.70 GHz with a plain capacitor to vdd.

As built, the supply bench gives -29.7 dB at tt, -29.1 dB at ss_hot, -28.7 dB at ss_cold and -30.8 dB at ff_cold, each worst between 18 and 28 MHz, and -29.2 to -34.0 dB at 1 GHz. The split ratio is fixed by the capacitors, while out1's share of the ripple moves with gm1 and M5's output resistance, so the ratio is the first thing to recheck on the extracted core.
