# Power-down in the frontend and the bias

A pin pd (high: powered down) stops every current path in the frontend and the bias. The photocurrent still has a path to vss, so in stays near vss under light.

## Design

In the bias, an inverter of two transistors makes pd_n. The reference current reaches the diode through a PMOS switch (xcut, gate pd) that stands between the iref pin and the diode, so its drop lands on the pin and never between the diode and its mirrors. The first cut used an NMOS with its gate on pd_n: at ss_cold it ran out of overdrive and carried supply ripple onto nb, and the supply rejection fell to -13.7 dB on the extracted macro (doc/notes/supply-rejection-modes.md). With pd high the switch is off, iref rises to vdd through the reference's source resistance and carries no current. Small pulls then hold nb and gb at vss and pb at vdd, which turns off every mirror in the receiver.

In the frontend:

- M5's gate is the new pin sink, which the photocurrent loop drives. The replica's M5 stays on nb.
- M1's bias resistor (20 kohm) is fed from vdd through a PMOS switch (gate pd), and an NMOS (gate pd) grounds its supply end in power-down. g1 then discharges through the resistor in about 12 ns. We switch that end rather than g1 itself because no junction then lands on g1, where every fF costs about 21 MHz. The replica has the same pair.
- An NMOS clamp (w=8u, two fingers about one drain, gate pd) holds in near vss and takes the photocurrent. The replica's input has the same clamp, so both inputs carry the same capacitance.
- M2 follows gb to vss, so M4 carries nothing.

| Pin | Block | Direction | Function |
|---|---|---|---|
| pd | frontend, bias | input | high: powered down |
| sink | frontend | input | gate of the signal side's input sink M5, held near nb by the loop and at vss in power-down |

The frontend's ports are now `in out outr vdd vss nb gb sink pd` and the bias's `iref nb pb gb vdd vss pd`. The block benches tie pd low and sink to nb.

## Results

The power-down bench (benches/power_down.sp) holds the frontend with the bias and the post-amplifier as load. The reference source follows pd and its 200 kohm stays. pd is high from 0.3 to 1.5 us with 1 mA of light on in from 0.4 to 1.3 us, and the wake is read dark, from pd falling until the post-amplifier's differential output stays within 1 mV of its level before power-down. The rows below come from `signoff run signoff/frontend.toml` on this branch (extracted frontend, schematic bias and post-amplifier). The ss_cold column is a run of the same deck outside signoff, with the frontend and the bias both extracted, because that configuration has no ss_cold corner.

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| Supply current in power-down, 1 mA of light (uA) | at most 10 | 0.121 | 0.330 | 0.016 | 0.004 |
| in held by the clamp (V) | at most 0.2 | 0.086 | 0.117 | 0.070 | 0.094 |
| Wake to within 1 mV (ns) | at most 500 | 104.3 | 125.6 | 86.6 | 142.0 |

The same runs with both blocks extracted give 104.5, 125.8 and 86.8 ns at tt, ss_hot and ff_cold. nb itself is back within 1 mV in 48 to 57 ns. The receiver's own wake adds the follower, the DAC and the loop's integrator, which this bench does not hold.

The series switch moves the iref pin by 23 mV at tt and 73 mV at ss_hot. nb moves only through the reference resistor's smaller share, by 0.11 mV at tt and 0.40 mV at ss_hot (`.op` of the bias alone, schematic).

The block rows hold. `signoff run signoff/bias.toml` gives a supply shift of at most 3.28 % and copies of 100.1 to 103.1 uA (nb), 105.5 to 113.9 uA (pb) and 308.4 to 340.3 uA (gb) on the extracted bias, against 3.09 %, 101.7, 109.3 and 324.2 uA at tt before. The frontend's out1 bandwidth on the extracted block is:

| Corner | Before (GHz) | With power-down (GHz) | Change |
|---|---|---|---|
| tt | 4.636 | 4.591 | -1.0 % |
| ss_hot | 4.181 | 4.135 | -1.1 % |
| ff_cold | 5.172 | 5.125 | -0.9 % |

## Receiver figures

The ac and noise benches of the receiver were run outside signoff on decks that `signoff sim signoff/ponrxtia.toml ac --schematic` and `noise` wrote, with afe's bias and frontend lines given pd at vss and sink on nb. Every other leaf is its schematic. "Before" is the frontend and bias of commit dc232bd.

| Figure | Frontend | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|---|
| Bandwidth (GHz) | schematic | 4.949 | 4.925 (-0.49 %) | 4.591 | 4.567 (-0.53 %) |
| Bandwidth (GHz) | extracted | 4.190 | 4.157 (-0.80 %) | 3.859 | 3.827 (-0.82 %) |
| Input noise (uA) | schematic | 0.7464 | 0.7482 (+0.23 %) | 0.7792 | 0.7816 (+0.30 %) |
| Input noise (uA) | extracted | 0.7499 | 0.7525 (+0.35 %) | 0.7875 | 0.7912 (+0.47 %) |

The transimpedance moves by under 0.01 dB and the peaking by under 0.03 dB. The whole change comes from the clamp's drain and its wiring on in. A run without the clamps matched the old figures to 0.03 %, so the PMOS in series with M1's bias resistor adds no noise that shows. A 6 um clamp would cost 0.1 % less bandwidth but holds in at 0.18 V at ss_hot.
