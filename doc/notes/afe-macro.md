# afe drawn as one macro

layout/afe.tcl places the seven drawn leaves and the kit's bit and gate drivers, and draws every wire between them as straight segments at computed coordinates. Each leaf is read from its GDS, and its outline and port labels are read back from Magic before it is placed, so a redrawn leaf moves its wires with it. `make layout` writes build/layout/afe.gds and the abstract build/layout/afe.lef. The macro measures 214.5 um by 171.2 um (36,704 um2).

![afe layout](../afe_layout.png)

## Floorplan

The signal runs from right to left:

- The frontend sits at the right, upside down, so that out lies above outr. Its ports face the postamp across a 3 um column.
- The postamp is mirrored, with its inputs towards the frontend and its outputs towards the buffer. The frontend's height is set so that out1 and out1r run the same length (31 um) through the column.
- The buffer lies left of the postamp, upside down, centred on the postamp's outputs. pa_p and pa_n run straight across on Metal5 to its inputs.
- The DAC lies above them, placed so that its ip sits over the buffer's inp. One pa_p riser serves both, and the pa_n riser to in stands in the 7 um gap between buffer and postamp.
- The comparator (turned so that its inputs face down) and the sense gates (turned half round) hang under the buffer on the outputs' axis. The outputs drop on Metal4 past both to the bottom edge and tap the sense gates on the way, and the hold nodes rise to the comparator's inputs as mirror images.
- The bias is turned a quarter at the left, with its ports facing a 9 um channel that carries nb, gb, iref, strobe and decision.
- The seven bit drivers stand in one row above the DAC and the six gate drivers in one row beside the sense gates' control lines.

Supplies run on TopMetal2, which no leaf uses: a vdd rail along the top edge and a vss rail along the bottom one. Every vdd tap rises to the top rail and every vss tap drops to the bottom one on its own 2 um strap, so straps of the two nets never cross. Three 19 um cap_cmim squares (about 1.6 pF in all) decouple vdd from vss in the free band above the DAC, left of the bit drivers. Their top plates run up under the vdd rail on TopMetal1, and their bottom plates join the bit drivers' vss on Metal5. The other free areas are crossed by Metal5 signal wires or lie next to a leaf's own TopMetal1 plates.

## What the script assumes about each leaf

The script places each leaf by its outline and taps each port at its label, moved along the port's own wire where the note below says so. It stops with an error when a placement rule fails (the DAC reaching the frontend, the comparator reaching the postamp, out above outr, the bit inputs out of order).

| Leaf | Placement | Ports and where they are expected |
|---|---|---|
| frontend | upside down | in, out, outr, nb and vss near its left edge, out below outr in its own frame, free Metal4 and Metal5 above them out to the edge. vdd is tapped 7.1 um down R_D's Metal3 riser and vss 29.2 um up its Metal1 column (from Metal1), below the TopMetal1 plates. gb in the core, with free Metal4 at its height out to the left edge |
| postamp | mirrored | inp and inn at the left ends of the gate lines (Metal1, with free Metal2 to Metal4 above), outp and outn at the right ends of the drain straps. vss is tapped 2.5 um along its strap, off the tail riser, and nb 0.3 um down its strip |
| buffer | upside down | inp and inn on their gate lines, outp and outn on Metal3 risers, vdd in the centre. vss and nb on full-height Metal3 risers at its left side, tapped along them |
| trim_dac | as drawn | ip and in on one row of Metal3 buses, 15.8 um apart, ip left of in. b5 to half in that order from left to right under the buses. vss on its bottom Metal4 bar, tapped along it, vdd and nb near its top |
| comparator | turned 90 degrees and mirrored (inputs down) | inp and inn at the ends of the pair's gate lines, q on the latch's upper track, clk on the clock inverter's input strip (tapped 0.35 um along it, off the vss riser), vdd on its Metal3 riser (tapped 6.5 um along it, clear of cmp_p) |
| sense | half round (ports up, capacitors down) | outp and outn on the 0.3 um Metal2 bars across their column pairs, cmp_p and cmp_n on Metal3 below them, the control lines, vdd and vss as Metal1 lines that can be run on to the right |
| bias | turned 90 degrees | every port in the core by one edge, left on Metal4 straight out of that edge |

## Pins

Every pin is on metal at the macro's edge and labelled in the top cell, in the schematic's port order.

| Pin | Edge | Layer |
|---|---|---|
| in | top | Metal5 |
| outp, outn | bottom | Metal4 |
| vdd | top (rail along the whole edge) | TopMetal2 |
| vss | bottom (rail along the whole edge) | TopMetal2 |
| iref | bottom | Metal4 |
| b0 to b5, half | top | Metal5 |
| sense, swap | bottom | Metal4 |
| strobe, decision | bottom | Metal4 |

## Extracted net capacitance

Capacitance only, from `signoff extract signoff/afe.toml afe` (build/extracted/afe.spice), summed over every capacitor on the net. The leaves' share is the same sum over each leaf's own extraction on its port, and the wiring is the rest. The wire estimates that afe carried before were 30 fF on out1 and out1r, 25 fF on pa_p and pa_n, 10 fF on each output and 5 fF on each comparator input.

| Net | Macro (fF) | Leaves alone (fF) | Wiring (fF) |
|---|---|---|---|
| in | 24.65 | 17.89 | 6.76 |
| out1 | 13.05 | 10.57 | 2.48 |
| out1r | 26.25 | 23.00 | 3.25 |
| pa_p | 22.30 | 16.70 | 5.60 |
| pa_n | 20.60 | 16.49 | 4.11 |
| outp | 27.80 | 19.69 | 8.11 |
| outn | 27.63 | 19.67 | 7.96 |
| cmp_p | 25.01 | 20.81 | 4.19 |
| cmp_n | 25.73 | 20.81 | 4.91 |

pa_p carries 1.5 fF more than pa_n because the DAC's ip lies 15.8 um further from the postamp than its in, so its run is longer. in rises 62 um to the top edge, because the frontend's in lies 56 um from its nearer outer edge.

## Results

Every figure below is from the extracted macro (capacitance only) unless it says otherwise.

| Run | Figure | Macro | Leaves with the old wire estimates |
|---|---|---|---|
| `signoff run signoff/afe.toml` | afe_bandwidth, tt / ss_hot / ff_cold | 3.71 / 3.37 / 4.14 GHz | |
| `signoff sim signoff/ponrxtia.toml ac --corner ss_hot` | bandwidth | 3.366 GHz | 3.082 GHz |
| same | transimpedance | 54.26 dBohm | 54.26 dBohm |
| same | peaking | 0.23 dB | 0.18 dB |
| `levels --corner tt` | output common mode, tail margin | 383.8 mV, 188.6 mV | 383.8 mV, 188.6 mV |
| `noise --corner tt` | input-referred noise | 0.764 uA | 0.773 uA |
| `dac --corner tt` | step, range | 2.053 mV, 64.68 mV | 2.053 mV, 64.68 mV |
| `supply --corner tt` / `--corner ss_hot` | supply rejection | -26.9 / -24.7 dB | -29.4 / -28.4 dB |
| `booster --corner tt` | booster Q | 0.896 | 0.896 |
| `eye --corner tt` | eye at 50 uA pp, bit errors at 400 uA pp, power | 23.1 mV, 0, 8.35 mW | not run |
| `model --corner tt` | transistor bandwidth the model is fitted to, model error | 3.708 GHz, 3.9 % | |

The leaves-only column comes from the same commands on the previous commit, with the leaves extracted and the wire estimates in afe. The bandwidth at ss_hot rises 9 %, as the tight-wire trial predicted, and is still short of 4 GHz. `signoff run signoff/afe.toml` (DRC, LVS, LEF, extraction and the row at three corners) took 19.0 s of user time, pinned to two cores. The ac bench at ss_hot took 7.9 s of user time on its first run, which also extracted the macro, and 4.2 s on a second one, against 5.7 s before.

These runs had M1 at 25 um. With M1 at 15 um and the replica filter's ripple copy retuned to 12 ps (note "Bandwidth toward 4 GHz at every corner"), the ac bench on the macro gave 3.53, 3.91, 3.92 and 4.37 GHz at ss_hot, tt, ss_cold and ff_cold, and the supply rejection was -28.4 dB at its worst corner (ss_cold); the README gives the sign-off run.

The model bench's deck took the schematic of afe from cells/afe.spice after $SIGNOFF_NETLIST, and ngspice kept the extracted definition that came first. The include is gone, so the model is fitted to the extracted macro without relying on that.

The ac bench's out1 pole reads 6.22 GHz at ss_hot on the macro against 2.84 GHz before. The removed 30 fF does not account for that. The driving-point admittance at 1 GHz (note "Bandwidth toward 4 GHz at every corner") puts out1 near 86 fF on 364 ohm at ss_hot, about 5.1 GHz, so the 45-degree reading now lands on another crossing where the input pair's phase adds in, and we do not read it as out1's pole.
