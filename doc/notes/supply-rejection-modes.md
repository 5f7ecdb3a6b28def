# Supply rejection with the photocurrent loop: still missed

Row supply_rejection (differential output per volt of supply ripple, 1 MHz to 1 GHz, photodiode dark, at most -20 dB) was -28.4 dB at its worst corner on the whole extracted macro before the modes. With power-down and the loop it is missed.

## Cause

The supply bench puts 1 V of AC on the bench's supply behind its 1 ohm. Probes in the supply bench at ss_cold on the schematic (26 MHz, where the row is worst):

| Node | Ripple per volt of supply |
|---|---|
| nb | 40 mV |
| sink (M5's gate) | 0.33 mV |
| M1's gate and the replica's | 113 and 114 mV |
| out1 and out1r | 0.985 and 0.917 V |

nb carries the ripple of the drains that ride on vdd through the gate-drain capacitance of the sinks hung on it, chiefly the post-amplifier's 300 um tail and the buffer's two 80 um sinks, about 0.2 pF against nb's 6 pF. Before the loop both M5 and the replica's M5 had their gates on nb, so this ripple was common to out1 and out1r. Now M5's gate is the loop's integrator, 15 pF to vss, and only the replica's M5 carries nb's ripple. Below the replica filter's 32 MHz corner it reaches outr and not out1, and the worst frequency is 24 to 36 MHz.

On the extracted macro a second part is worst at 1 GHz at tt, ss_hot and ff_cold (-17.5 to -18.6 dB there); it was not found.

## Attempts

| Attempt | Worst figure | Run |
|---|---|---|
| 1. Bias reference switch an NMOS with its gate on pd_n | -13.7 dB at ss_cold | supply bench, extracted macro |
| 2. The reference switch a PMOS with its gate on pd (as built) | -18.4 dB at ss_cold (26 MHz) on the schematic; -17.0 dB at ss_cold (24 MHz) on the extracted macro | supply bench, four corners, scratch schematic configuration and `signoff sim signoff/ponrxtia.toml supply` |
| 3. A 4 pF filter capacitor on nb instead of 1 pF | no change on the schematic at ss_cold | supply bench, schematic |
| 4. The integrator's 15 pF returned to nb instead of vss, so that M5's gate follows nb above the loop's corner as the replica's does | -29.4 dB at ss_cold on the schematic, -21.4 dB at ss_cold (1 GHz) on the extracted macro: met | supply, eye and system benches, four corners, extracted macro |

Attempt 4 met the row but was not kept. In power-down nb falls to vss and took M5's gate with it, and the transconductor's restart at 2 uA left M5's gate 1.2 mV off against nb: the output had not come back within 1 mV of its trimmed level 500 ns after pd fell at any corner on the extracted macro (the old return took 127 to 250 ns). The output mean at 600 uA pp rose to 6.4 mV at ff_cold (extracted; limit 5 mV, the old return 4.9 mV), and the eye bench's operating point failed at ss_cold.

## Next

Hold the replica's M5 gate as M5's is held: its own capacitor, fed from nb through a resistor with a corner well under 1 MHz and a switch that opens in power-down, so that neither gate carries nb's ripple and both keep their state through a sleep. Then look for the 1 GHz part on the macro's wires to out1r. The row stays in signoff/pending with its best kept figure, -17.0 dB at ss_cold.
