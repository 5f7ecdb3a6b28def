# ponrxtia

ponrxtia is a 5 Gb/s optical receiver front end on IHP SG13G2 for the receive path of a passive-optical-network transceiver. It takes a 250 fF photodiode and drives the chip's limiting amplifier differentially with at least 50 dBohm of transimpedance. The input is an active-feedforward common-gate stage (a regulated cascode whose booster gives inductive peaking against the photodiode), with a matched replica as the pseudo-differential reference. A resistively loaded post-amplifier with a 6-bit current-steering trim DAC at its loads drives source followers. At start-up a SystemVerilog successive-approximation FSM nulls the output offset through the DAC, reading a StrongARM comparator on the outputs. It searches twice, the second time with the comparator's inputs crossed by the sense gates, and keeps the sum of the two codes in half units, so the comparator's own offset cancels. For an optical network unit it has two modes more: a pin pd powers it down to a few microamperes with light present and keeps the trim for the wake, and an average-photocurrent loop holds the signal stage's output on the replica's by steering the input sink M5, fast through start-up and the trim and slow while data flow, so that the output stays centred to 600 uA pp. Every leaf is drawn in Magic from the kit's device generators and standard cells: the two common-gate stages with the replica's 250 fF and its low-pass (frontend), the post-amplifier, the trim DAC, the followers, the bias, the comparator, the sense gates and the loop. The analog front end (afe) is drawn whole as one macro of 255.0 um by 286.8 um, which places those leaves and the kit's bit and gate drivers and draws the wires between them, with its pins at the edge and a LEF abstract.

The datasheet is [doc/datasheet.md](doc/datasheet.md): pins and levels, operating conditions, the results of the last sign-off run, the main curves, the layouts, and what changed from the published 90 nm design. A real-number SystemVerilog model of the receiver (model/) is fitted at every corner from that corner's transistor runs and gives the eyes at 10 and 100 uA.

```
            vdd (1.14 to 1.26 V)
  PD ──► in ┌───────────┐ out1              ┌─────────┐ pa_p ┌────────┐ outp ──► LA
  250 fF    │ CG stage  ├──────────────────►│ postamp ├─────►│ buffer ├──┬──►
            └───────────┘                   │         │ pa_n │        │  │  outn ──► LA
  250 fF ──►┌───────────┐ out1r   low-pass  │         ├─────►│        ├──┼──►
  (MIM)     │ CG stage  ├───/\/\───┬───────►│         │      └────────┘  │
            │ (replica) │          ═ ripple └────▲────┘                  │ sense gates (straight or crossed), 0.5 pF
            └───────────┘                 trim_dac (6 bits + half)        ▼
                                                 ▲                  comparator ◄── strobe
  iref ──► bias (nb, pb, gb)                     │ code, half            │ decision
                                          ┌──────┴─────┐                 │
                       clk, rst_n, pd ──► │  sar_fsm   │◄────────────────┘
                                          └────────────┘ ── strobe_en ──► lgcp(clk)
                                                 │ fast
  out1, out1r ──► loop (followers, transconductor, 15 pF) ──► sink: gate of the input sink M5
  pd ──► bias, frontend (M1's gate to vss, in clamped), sar_fsm (holds)
```

## Results

The table is build/signoff/ponrxtia/spec/table.md of the sign-off run `signoff run signoff/ponrxtia.toml` made on 2026-12-25 on commit 0ad3732, not pinned, on eight cores (signoff 1.6c), which ended SIGNOFF OPEN: what failed is what stands on signoff/pending, described below the table. The analog front end is drawn whole as one macro (layout/afe.tcl, `make layout`), which places the drawn leaves (frontend, postamp, trim_dac, buffer, bias, comparator, sense and loop) and the kit's bit and gate drivers and draws the wires between them. Every bench that holds afe simulates the whole extracted macro (capacitance only), so no wire load is estimated; the comparator's bench simulates the extracted comparator. Status "on the schematic" marks benches that also hold kit standard cells outside the macro (the benches' clock buffer and the strobe's latch clock gate). The model rows come from the real-number model, fitted at each corner from that corner's transistor runs in the same bench, and the logic rows from sar_fsm in Icarus and through the stock OpenROAD flow. The corners are tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, -40 C) and ff_cold (1.26 V, -40 C), and the trim rows take 8 fixed-seed mismatch samples at each, the comparator's offset rows 20. The last rows are the project's own, on the design figures that the specification's rows rest on.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance, midband | at least 50 | 53.214 | dBohm | ff_cold | 53.214 | 55.551 | met |
| Differential -3 dB bandwidth | at least 3 | 3.1821 | GHz | ss_hot | 3.1821 | 3.9116 | met |
| Peaking above the midband transimpedance (booster loop stability) | at most 3 | 0.32333 | dB | ss_cold | 0.17093 | 0.32333 | met |
| Input-referred noise current, 1 MHz to 3 GHz, from .noise | at most 1.5 | 0.82572 | uA | ss_hot | 0.66235 | 0.82572 | met |
| Vertical differential eye, 50 uA pp PRBS7 at 5 Gb/s | at least 9 | 22.006 | mV | ff_cold | 22.006 | 28.749 | met |
| Supply power while receiving | at most 18 | 8.3419 | mW | tt | 8.3419 | 8.3419 | met |
| Bit errors in a PRBS7 period after start-up and trim, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors in a PRBS7 period after start-up and trim | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Settling after the supply ramp, before reset is released | at most 200 | 300 | ns | ss_cold sample 1 | 103.18 | 300 | missed on the schematic |
| Differential output offset after trim, magnitude | at most 5 | 0.99544 | mV | ff_cold sample 4 | 0.013534 | 0.99544 | met on the schematic |
| Differential output offset before trim, signed | no limit | 13.524 | mV | tt sample 1 | -16.812 | 17.233 | measured on the schematic (stretch) |
| Comparator input-referred offset, sigma | at most 1.3 | 0.95384 | mV | ff_cold, sigma of 20 samples | 0.77574 | 0.95384 | met on the schematic |
| Trim DAC step at the output, mean of 63 | at least 1.9, at most 2.1 | 2.0356 | mV | tt | 2.0356 | 2.0356 | met |
| Trim DAC range at the output, half the span of codes 0 to 63 | at least 63 | 64.121 | mV | tt | 64.121 | 64.121 | met |
| Model bandwidth against the transistors, magnitude of the error | at most 10 | 5.2125 | % | ss_cold | 3.8891 | 5.2125 | met on the schematic |
| Failed checks of the FSM's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown FSM outputs after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed FSM, slow and fast corners, 5% derate | at least 0 | 2.7661 | ns | tt | 2.7661 | 2.7661 | met |
| Worst hold slack of the routed FSM, slow and fast corners, 5% derate | at least 0 | 0.08 | ns | tt | 0.08 | 0.08 | met |
| Routing and DRC violations of the routed FSM | at most 0 | 0 |  | tt | 0 | 0 | met |
| Differential output offset after trim, magnitude (stretch) | at most 2 | 0.99544 | mV | ff_cold sample 4 | 0.013534 | 0.99544 | met on the schematic (stretch) |
| Differential -3 dB bandwidth (stretch) | at least 4 | 3.1821 | GHz | ss_hot | 3.1821 | 3.9116 | missed (stretch) |
| Model eye height, 10 uA pp PRBS7 | no limit | 3.0774 | mV | tt | 2.8988 | 4.0866 | measured on the schematic (stretch) |
| Model eye height, 100 uA pp PRBS7 | no limit | 46.934 | mV | tt | 43.718 | 57.752 | measured on the schematic (stretch) |
| Differential -3 dB bandwidth with a 300 fF photodiode, 20 % above nominal | at least 3 | 3.0652 | GHz | ss_hot photodiode=300f | 3.0652 | 3.7854 | met |
| Differential transimpedance, midband, with margin for the bandwidth trades | at least 53 | 53.214 | dBohm | ff_cold | 53.214 | 55.551 | met |
| Input-referred noise current, 1 MHz to 3 GHz, from .noise, with margin | at most 0.9 | 0.82572 | uA | ss_hot | 0.66235 | 0.82572 | met |
| Highest point of the transimpedance above 200 MHz against the midband | at most 1 | 0.014635 | dB | ss_hot | 0 | 0.014635 | met |
| Supply power while receiving, budget for the bandwidth and the modes | at most 12 | 8.3419 | mW | tt | 8.3419 | 8.3419 | met |
| Transimpedance in ohm times bandwidth in GHz over dark supply power in mW | at least 199 | 206.11 |  | tt | 206.11 | 206.11 | met |
| Q of the input pair set by the booster loop | at most 1.3 | 0.98758 |  | ss_cold | 0.89463 | 0.98758 | met |
| Worst differential output per volt of supply ripple, 1 MHz to 1 GHz, photodiode dark | at most -20 | -17.373 | dB | ss_cold | -18.662 | -17.373 | missed |
| Output common mode from power-up, for the limiting amplifier's PMOS input pair | at least 250, at most 500 | 262.23 | mV | ss_cold | 262.23 | 458.01 | met |
| M1 drain-source voltage above saturation, from power-up | at least 0 | 332.29 | mV | tt | 332.29 | 417.62 | met |
| Input sink M5 drain-source voltage above saturation, from power-up | at least 0 | 241.66 | mV | ss_hot | 241.66 | 450.8 | met |
| Post-amplifier tail drain-source voltage above saturation, from power-up | at least 50 | 83.45 | mV | ss_hot | 83.45 | 299.94 | met |
| Follower sink drain-source voltage above saturation, from power-up | at least 0 | 92.726 | mV | ss_hot | 92.726 | 301.36 | met |
| Bit errors in a PRBS7 period at 600 uA pp, the light's average taken by the loop in its fast window, trim code fixed at mid scale (the loop keeps M1 at 0.35 mA on average, so a one takes M1 to 0.05 mA) | at most 0 | 0 |  | tt amplitude=600u | 0 | 0 | met |
| Output mean during PRBS7 at 600 uA pp against the dark level before the light, with the loop slow | at most 5 | 4.45 | mV | ff_cold amplitude=600u | 0.63474 | 4.45 | met |
| Bit errors in a PRBS7 period at 10 uA pp after start-up and trim | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Closure of the 50 uA pp eye by runs of 72 ones and 72 zeros against the PRBS7 eye before them, with the loop slow | at most 10 | 0.15355 | % | ff_cold | 0 | 0.15355 | met |
| Input-referred noise added by the loop, against the same receiver with M5's gate held on 1 F | at most 5 | 1.0327 | % | ff_cold | 0.16028 | 1.0327 | met |
| Least phase margin of the photocurrent loop over 0, 25 uA, 250 uA and 1 mA of average light, slow and fast | at least 45 | 68.538 | deg | ff_cold | 68.538 | 82.019 | met |
| Largest out1 - out1r that the loop holds over 0, 25 uA, 250 uA and 1 mA of average light, slow and fast; a loop that feeds back the wrong way rails instead | at most 10 | 1.8412 | mV | ss_hot | 0.5133 | 1.8412 | met |
| Settling of out1 - out1r to within 3.5 mV (5 mV at the output) after a step of average light from 1 mA to dark and back, loop slow | at most 10 | 4.023 | us | ss_hot | 1.3311 | 4.023 | met |
| Overshoot of out1 - out1r past its final value after those steps, within the settling band | at most 3.5 | 2.67e-05 | mV | ss_hot | 2e-07 | 2.67e-05 | met |
| Supply current in power-down with 1 mA of light, from a transient | at most 10 | 2.6254 | uA | tt | 2.6254 | 2.6254 | met |
| From pd falling to a dark output within 1 mV of its trimmed level, with no new trim | at most 500 | 234.54 | ns | ss_cold | 98.313 | 234.54 | met on the schematic |
| Differential output offset held by the trim, dark, just before the data, after a power-down and its wake | at most 5 | 0.8468 | mV | ss_hot | 0.34651 | 0.8468 | met on the schematic |
| Kept DAC setting against the null predicted from dark readings, half units beyond one, two known currents drawn from outn, one of them three quarters between codes | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Comparator input-referred offset, sigma, at the ends of the output common mode | at most 1.3 | 1.117 | mV | ff_cold common_mode=0.25, sigma of 20 samples | 0.6935 | 1.117 | met on the schematic |
| Comparator decision time on q for 1 mV (half a DAC step) either side of its trip point, the later of rise and fall, over the output common mode at 1.14 V; it must end within the strobe's 5 ns high phase | at most 5 | 4.0526 | ns | ss_hot common_mode=0.25 timing=1 | 3.4748 | 4.0526 | met on the schematic |
| Comparator decision time on q for 0.25 mV either side of its trip point, the later of rise and fall, over the output common mode at 1.14 V; a decision left on the wrong side voids the run | at most 5 | 4.6276 | ns | ss_hot common_mode=0.25 timing=1 | 3.8961 | 4.6276 | met on the schematic |
| Comparator decision time on q for 1 mV (half a DAC step) either side of its trip point, the later of rise and fall, at the ends of the output common mode; it must end within the strobe's 5 ns high phase | at most 5 | 2.9657 | ns | tt common_mode=0.25 timing=1 | 2.0847 | 2.9657 | met on the schematic |
| Comparator decision time on q for 0.25 mV either side of its trip point, the later of rise and fall, at the ends of the output common mode; a decision left on the wrong side voids the run | at most 5 | 3.3218 | ns | tt common_mode=0.25 timing=1 | 2.3286 | 3.3218 | met on the schematic |
| Noise at the comparator's inputs with the sense gates closed, 1 MHz to 10 GHz, from .noise (an estimate: the transient is noiseless) | at most 0.5 | 0.20227 | mV | ss_hot | 0.19364 | 0.20227 | met |
| Noise density of a bench rppd in .noise against sqrt(4kTR) at its own resistance and temperature, 10 to 20 MHz | at least 0.8 | 1 |  | ss_hot | 1 | 1 | met |
| Q of the pole pair that the model fits to the transimpedance, which shows the booster's peaking (Q 1.2 peaks 2.4 dB) | at least 0.65, at most 1.2 | 0.79548 |  | ss_hot | 0.79548 | 0.80699 | met on the schematic |

Two rows are missed, and stand on signoff/pending with their best figures after four recorded attempts each. Start-up is missed at ss_cold, where all 8 samples read the whole 300 ns window against 200 ns: the loop slews M5's gate from vss after the supply ramp and the booster's couplings ring for about 200 ns after it (doc/notes/startup-with-the-loop.md). Supply rejection is -17.4 dB at ss_cold against -20 dB in the run above: nb's ripple reaches the replica's M5 but no longer the signal's M5, whose gate is the loop's integrator (doc/notes/supply-rejection-modes.md). The planted fault replica_lowpass_return is aimed at that row, and signoff cannot count it as caught while the row fails without it, so it stands on signoff/pending too. Both rows held before the modes.

The offset after trim holds its 5 mV at every corner where it was run, on the whole extracted receiver over the same 8 fixed-seed samples a corner: 0.01 to 1.00 mV at the four sign-off corners (the table), 0.08 to 1.37 mV with fast transistors and fast passives at 1.26 V and 85 C, and 0.01 to 2.18 mV at the five crossings (0.10 to 1.10 mV at ff_hot_low, the same transistors at 1.14 V; 2.18 mV at ss_hot_high sample 1, the only reading over the stretch row's 2 mV, which is judged at the sign-off corners). The corner ff, 1.26 V, 85 C lies outside the four sign-off corners, so signoff/ff_hot.toml holds the trim there to the specification's 5 mV (row offset_trimmed_ff_hot); `signoff run signoff/ff_hot.toml` on commit 0ad3732 ended SIGNOFF PASS. The loop's NMOS mirror is wide-swing while fast and a standard cascode while slow, changed by an inverter on the ramp late in its fall, so that the slow mode holds out1 - out1r where the fast mode, in which the search runs, held it (doc/notes/loop-mirror-slow-mode.md).

The stretch row of 4 GHz is missed at ss_hot (3.18 GHz). doc/notes/bandwidth-four-gigahertz.md has the four recorded attempts and what limits the three poles at 1.14 V. With the modes the binding bandwidth row keeps 6.1 % margin at its worst corner (3.53 GHz before them) and 3.07 GHz with a 300 fF photodiode: the loop's followers load out1 and out1r, and the macro's wires grew (doc/notes/bandwidth-with-the-modes.md). FOM1 (transimpedance in ohm times bandwidth in GHz over dark supply power in mW, ac bench) is 206 at tt, against 161 for the published 90 nm stage and 226 for this receiver before the modes.

`signoff run signoff/ponrxtia.toml --release` was not run: two rows and a fault stand open on signoff/pending, and a release admits none.

The macro and each drawn leaf have a configuration of their own, of kind analog, with zero DRC errors, an LVS match and their own rows on the block alone at tt, ss_hot and ff_cold. afe's configuration also checks its LEF abstract (build/layout/afe.lef). In the .ci/run of commit 10eb136 every one ended SIGNOFF PASS, and so did every one in a .ci/run on a fresh clone of commit 87266f1 (empty HOME, not pinned, which also ended SIGNOFF PASS for signoff/ff_hot.toml and SIGNOFF OPEN for the receiver, with only the rows on signoff/pending open).

| Configuration | Rows on the block alone | Limit |
|---|---|---|
| signoff/afe.toml | bandwidth of the whole macro from a 250 fF photodiode into the limiting amplifier's input pair | at least 3.0 GHz |
| signoff/frontend.toml | out1 bandwidth with the post-amplifier as load; with pd high and 1 mA of light, supply current of frontend, bias and post-amplifier, and the clamped input; wake to within 1 mV | at least 4.0 GHz; at most 10 uA, at most 0.2 V, at most 500 ns |
| signoff/postamp.toml | differential gain at 100 MHz, inputs at the built out1 level | at least 1.6 |
| signoff/trim_dac.toml | worst single step against the mean step, and the half unit's step against it, inputs at the built out1 level, 8 samples a corner | at most 0.5 of a step, and 0.4 to 0.6 of a step |
| signoff/buffer.toml | followers' gain and bandwidth into the limiting amplifier's input pair | gain 0.80 to 0.87, at least 4.5 GHz |
| signoff/bias.toml | shift of the mirrored currents over 1.14 to 1.26 V, and each copy's current (nb, pb, gb) | at most 5 %, and 75 to 125, 80 to 140 and 240 to 410 uA |
| signoff/comparator.toml | input-referred offset sigma over 20 samples | at most 1.3 mV |
| signoff/loop.toml | the loop's slow-mode transconductance from out1 - out1r to M5's gate, dark | 10 to 70 uS |
| signoff/sense.toml | differential step at the comparator's inputs when the crossed gates take over, and the held difference at the first crossed strobe over outn - outp, loaded by the drawn comparator | at most 100 uV, and 0.98 to 1.02 |

The crossings of corner and passives were run again outside CI on the whole macro with the loop's mirror as built, on commit 0ad3732 (the benches of `make crossings`, with the trim over the 8 fixed-seed samples at each crossing). doc/notes/crossings.md has the results. Supply rejection and start-up are missed at crossings as at the sign-off corners. The other listed misses are project budgets and nominal DAC figures with fast passives, and one comparator decision at 0.5 V.

Eight planted faults stand in the configurations. The receiver's sign-off run above caught three of its four, and the .ci/run of commit 87266f1 the four of the block configurations; the first, below, stands on signoff/pending with its row: the replica low-pass returned to vss (row supply_rejection), the booster load ten times too long (row model_pair_q, on the model's fitted Q), the loop's followers on each other's input (row loop_hold), the two searches summed without their centring half unit (row logic_bench), M1's power-down supply switch with its gate on its own drain (row power_down_current, signoff/frontend.toml), a missing strap via in the post-amplifier (lvs, signoff/postamp.toml), one unit of the DAC's MSB left without its drain via (row dac_dnl, signoff/trim_dac.toml), and the sense cell's crossed pass gates wired straight in the schematic and the layout alike (row sense_held_crossed, signoff/sense.toml).

The .ci/run of commit 10eb136, pinned to two cores (`taskset -c 0,1 bash .ci/run`) with nothing else running on the machine, printed `ci time: real 2997 s, user 5670 s, sys 62 s`: 49 min 57 s and 94.5 CPU-minutes of user time, against the budget of 100. The receiver's spec check took 2478 s and its fault runs 260 s of the real time; every other configuration ended SIGNOFF PASS. The same .ci/run on a fresh clone of commit b21d467, whose benches differ from 10eb136 only in a comment and which also changes the datasheet's generator and documents, gave the same table and verdicts and printed `ci time: real 2998 s, user 5679 s, sys 63 s` (94.7 CPU-minutes). A third run, on a fresh clone of commit c4278d6 (a comment changed), with the same verdicts, printed `ci time: real 3267 s, user 6167 s, sys 69 s`: 102.8 CPU-minutes, over the budget. The benches were the same, and where the extra time went was not found, so the budget's margin is small. A fourth .ci/run, on a fresh clone of commit 06b8224, which adds signoff/ff_hot.toml and changes no circuit or bench, gave the same receiver table and verdicts, ended SIGNOFF OPEN for signoff/ff_hot.toml with its row on signoff/pending, and printed `ci time: real 6016 s, user 11426 s, sys 97 s` (190.4 CPU-minutes). That machine ran every bench about 1.84 times slower than the runs above (the receiver's spec check took 4555 s against 2478 s, a trim run at tt 157 s against 69 to 78 s), so the figure does not compare directly. signoff/ff_hot.toml's trim took 506 s of its real time on the two cores, about 9 CPU-minutes at the earlier machine's speed, which takes the sign-off over its budget of 100 CPU-minutes. doc/notes/signoff-cpu-cost.md gives each bench's cost, and doc/notes/trim-tolerance-timestep.md how the trim and system benches run their search at ngspice's usual trtol after the start-up reading.

## Interface

The receiver (cells/receiver.spice) has these ports.

| Port | Direction | Function |
|---|---|---|
| in | input | photodiode anode; photocurrent flows into the pin, so outp rises against outn with light |
| outp, outn | output | differential output to the limiting amplifier, DC coupled |
| vdd, vss | supply | 1.14 to 1.26 V from the on-chip regulator |
| iref | input | 100 uA reference current into the pin |
| clk | input | 100 MHz trim clock, high for at least 5 ns, in which each comparator decision must end |
| rst_n | input | asynchronous, asserted low; its release is synchronised to clk inside the FSM and starts the offset trim, with the input dark |
| pd | input | high: powered down. Every current path stops, in is clamped near vss so that light has a path, and the outputs rise together; the FSM holds its setting and done, and after the wake the receiver needs no new trim. iref's current must stop with pd. |
| done | output | asserted once the trim code is held |

The output common mode is 0.26 to 0.46 V at the four sign-off corners (row output_common_mode). It sits higher with fast transistors at 85 C, which the row does not cover. The limiting amplifier must therefore have a PMOS input pair. An NMOS pair would be cut off. The benches load each output with such a pair of about 100 fF (benches/la_input.spice). During the trim, with the code at 0, one output falls to about 0.22 V at ss_cold, which only the comparator sees. The comparator resolves over 0.25 to 0.45 V at 1.14 V and 0.25 to 0.5 V at 1.2 and 1.26 V.

## Use

Two commands do all set-up on a fresh machine of this project's kind. The main job powers the receiver up, trims its offset through the FSM, receives 10 uA pp PRBS7 at 5 Gb/s, sleeps 100 ns under 1 mA of light, wakes without a new trim and receives 50 uA pp, at the typical corner, printing the eye heights, the bit errors, the wake time and the dark offset:

    bash scripts/setup.sh && make system

The tests run the measurement code's own tests and then the whole sign-off; this is what CI runs:

    bash .ci/run

One bench at one corner while designing: `make bench BENCH=ac CORNER=ss_hot`.

The FSM has benches of its own. `make logic` runs the self-checking bench around the real-number model and the reset test in Icarus, and `make flow` takes sar_fsm through the stock OpenROAD flow into build/flow and times it at the slow and fast corners. `make datasheet` runs the curve benches and rebuilds doc/datasheet.md and its plots from the values.csv of a sign-off run (VALUES=path, RUN=name).

## Tools

The project needs `signoff`, the machine's sign-off command (`signoff help` is its manual), together with ngspice 45 with d_cosim and its Icarus bridge, Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (the FSM's flow), Magic (the layouts), KLayout's Python module in `$PYTHON_EXE` (the layout pictures), and the IHP SG13G2 PDK under `$PDK_ROOT`. These come with the machine image. scripts/setup.sh installs the Debian packages (Tcl, make and gnuplot for the datasheet's plots) and stops if any of the others is missing. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: frontend (signal and replica input stages), bias, postamp, trim_dac, buffer, comparator, sense (the sense gates and hold capacitors), loop (the average-photocurrent loop), and the hierarchy afe and receiver |
| layout/ | one Magic Tcl script a drawn block (frontend, postamp, trim_dac, buffer, bias, comparator, sense, loop) and afe.tcl, which places them as one macro with its LEF abstract, run by `make layout` into build/layout |
| rtl/ | sar_fsm.sv, run inside ngspice through d_cosim |
| model/ | the real-number model of the receiver, its testbench, and the model bench that fits it |
| tb/ | the FSM's SystemVerilog benches: the self-checking bench around the model and the reset test |
| flow/ | the FSM's configuration, constraints and timing script for the stock OpenROAD flow |
| benches/ | ngspice decks, one a figure group, and the bench models of the photodiode source and the limiting amplifier's input pair |
| measure/ | Tcl measurement code for the eye, bit decisions, start-up and offsets, the model's fit, the logic bench's and the flow's reports, and the datasheet's readings |
| signoff/ | the receiver's configuration, the locked limits, one configuration a drawn block, the trim at fast transistors and 85 C (ff_hot.toml), and the pending list |
| sweeps/ | the configuration of the datasheet's amplitude sweep, run by `make datasheet` outside CI |
| crossings/ | the configuration of the crossings, run by `make crossings` outside CI |
| scripts/ | set-up, the FSM build, the PRBS7 source, the logic and flow benches, the layout pictures (`make pictures`) and the datasheet's generator and plots (`make datasheet`) |
| tests/ | the measurement code's tests, and tests/faults with the planted faults |
| doc/ | the datasheet and its plots, the design review table, one note a design failure, and the layout pictures |
