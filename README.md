# ponrxtia

ponrxtia is a 5 Gb/s optical receiver front end on IHP SG13G2 for the receive path of a passive-optical-network transceiver. It takes a 250 fF photodiode and drives the chip's limiting amplifier differentially with at least 50 dBohm of transimpedance. The input is an active-feedforward common-gate stage (a regulated cascode whose booster gives inductive peaking against the photodiode), with a matched replica as the pseudo-differential reference. A resistively loaded post-amplifier with a 6-bit current-steering trim DAC at its loads drives source followers. At start-up a SystemVerilog successive-approximation FSM nulls the output offset through the DAC, reading a StrongARM comparator on the outputs.

```
            vdd (1.14 to 1.26 V)
  PD ──► in ┌───────────┐ out1              ┌─────────┐ pa_p ┌────────┐ outp ──► LA
  250 fF    │ fwdcg     ├──────────────────►│ postamp ├─────►│ buffer ├──┬──►
            └───────────┘                   │         │ pa_n │        │  │  outn ──► LA
  250 fF ──►┌───────────┐ out1r   low-pass  │         ├─────►│        ├──┼──►
  (MIM)     │ fwdcg     ├───/\/\───┬───────►│         │      └────────┘  │
            │ (replica) │          ═        └────▲────┘                  │ sense gates, 0.5 pF
            └───────────┘                 trim_dac (6 bits + half)        ▼
                                                 ▲                  comparator ◄── strobe
  iref ──► bias (nb, pb, gb)                     │ code, half            │ decision
                                          ┌──────┴─────┐                 │
                           clk, rst_n ──► │  sar_fsm   │◄────────────────┘
                                          └────────────┘ ── strobe_en ──► lgcp(clk)
```

## Results

The table is spec/table.md of the sign-off run that .ci/run made on 2026-12-22 (signoff 1.6c, `signoff run signoff/ponrxtia.toml`, ending SIGNOFF OPEN). Every figure is from the schematic, simulated in ngspice with estimated wire loads. No block is drawn or extracted yet, and the rows of the model and the logic flow are not measured, so they stand on signoff/pending. The corners are tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, -40 C) and ff_cold (1.26 V, -40 C), and the trim rows take 8 fixed-seed mismatch samples at each. The last rows are the project's own, on the design figures that the specification's rows rest on.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance, midband | at least 50 | 53.461 | dBohm | ff_cold | 53.461 | 55.794 | met on the schematic |
| Differential -3 dB bandwidth | at least 3 | 3.2885 | GHz | ss_hot | 3.2885 | 4.0364 | met on the schematic |
| Peaking above the midband transimpedance (booster loop stability) | at most 3 | 0.35261 | dB | ss_cold | 0.29892 | 0.35261 | met on the schematic |
| Input-referred noise current, 1 MHz to 3 GHz, from .noise | at most 1.5 | 0.90087 | uA | ss_hot | 0.7439 | 0.90087 | met on the schematic |
| Vertical differential eye, 50 uA pp PRBS7 at 5 Gb/s | at least 9 | 23.104 | mV | ff_cold | 23.104 | 30.417 | met on the schematic |
| Supply power while receiving | at most 18 | 8.7784 | mW | tt | 8.7784 | 8.7784 | met on the schematic |
| Bit errors in a PRBS7 period after start-up and trim, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors in a PRBS7 period after start-up and trim | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Settling after the supply ramp, before reset is released | at most 200 | 147.92 | ns | ss_cold sample 2 | 35.208 | 147.92 | met on the schematic |
| Differential output offset after trim, magnitude | at most 5 | 3.0668 | mV | ss_hot sample 2 | 0.0024562 | 3.0668 | met on the schematic |
| Differential output offset before trim, signed | no limit | 2.6719 | mV | tt sample 1 | -31.804 | 12.813 | measured on the schematic (stretch) |
| Comparator input-referred offset, sigma | at most 1.3 | 0.97411 | mV | ff_cold, sigma of 20 samples | 0.58019 | 0.97411 | met on the schematic |
| Trim DAC step at the output, mean of 63 | at least 1.9, at most 2.1 | 2.0444 | mV | tt | 2.0444 | 2.0444 | met on the schematic |
| Trim DAC range at the output, half the span of codes 0 to 63 | at least 63 | 64.399 | mV | tt | 64.399 | 64.399 | met on the schematic |
| Model bandwidth against the transistors, magnitude of the error | at most 10 |  | % |  |  |  | not measured |
| Failed checks of the FSM's self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown FSM outputs after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed FSM, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed FSM, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed FSM | at most 0 |  |  |  |  |  | not measured |
| Differential output offset after trim, magnitude (stretch) | at most 2 | 3.0668 | mV | ss_hot sample 2 | 0.0024562 | 3.0668 | missed on the schematic (stretch) |
| Differential -3 dB bandwidth (stretch) | at least 4 | 3.2885 | GHz | ss_hot | 3.2885 | 4.0364 | missed on the schematic (stretch) |
| Model eye height, 10 uA pp PRBS7 | no limit |  | mV |  |  |  | not measured (stretch) |
| Model eye height, 100 uA pp PRBS7 | no limit |  | mV |  |  |  | not measured (stretch) |
| Q of the input pair set by the booster loop | at most 1.3 | 0.7226 |  | ff_cold | 0.70927 | 0.7226 | met on the schematic |
| Output common mode from power-up, for the limiting amplifier's PMOS input pair | at least 250, at most 500 | 274.24 | mV | ss_cold | 274.24 | 465.74 | met on the schematic |
| M1 drain-source voltage above saturation, from power-up | at least 0 | 385.87 | mV | ss_hot | 385.87 | 461.75 | met on the schematic |
| Input sink M5 drain-source voltage above saturation, from power-up | at least 0 | 75.645 | mV | ss_hot | 75.645 | 277.18 | met on the schematic |
| Post-amplifier tail drain-source voltage above saturation, from power-up | at least 0 | 9.7743 | mV | ss_hot | 9.7743 | 230.17 | met on the schematic |
| Follower sink drain-source voltage above saturation, from power-up | at least 0 | 99.727 | mV | ss_hot | 99.727 | 308.55 | met on the schematic |
| Kept code against the rounding rule, 20 uA DC photocurrent | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Noise at the comparator's inputs with the sense gates closed, 1 MHz to 10 GHz, from .noise (an estimate: the transient is noiseless) | at most 0.5 | 0.18819 | mV | ss_hot | 0.17433 | 0.18819 | met on the schematic |

## Interface

The receiver (cells/receiver.spice) has these ports.

| Port | Direction | Function |
|---|---|---|
| in | input | photodiode anode; photocurrent flows into the pin, so outp rises against outn with light |
| outp, outn | output | differential output to the limiting amplifier, DC coupled |
| vdd, vss | supply | 1.14 to 1.26 V from the on-chip regulator |
| iref | input | 100 uA reference current into the pin |
| clk | input | 100 MHz trim clock |
| rst_n | input | starts the offset trim when it rises, with the input dark |
| done | output | asserted once the trim code is held |

The output common mode is 0.27 to 0.47 V over the corners (row output_common_mode), so the limiting amplifier must have a PMOS input pair. An NMOS pair would be cut off. The benches load each output with such a pair of about 100 fF (benches/la_input.spice). During the trim, with the code at 0, one output falls to about 0.24 V at ss_cold, which only the comparator sees.

## Use

Two commands do all set-up on a fresh machine of this project's kind. The main job powers the receiver up, trims its offset through the FSM and receives 50 uA pp PRBS7 at 5 Gb/s at the typical corner, printing the eye height and the bit errors:

    bash scripts/setup.sh && make system

The tests run the measurement code's own tests and then the whole sign-off; this is what CI runs:

    bash .ci/run

One bench at one corner while designing: `make bench BENCH=ac CORNER=ss_hot`.

## Tools

The project needs `signoff`, the machine's sign-off command (`signoff help` is its manual), together with ngspice 45 with d_cosim and its Icarus bridge, Icarus Verilog, and the IHP SG13G2 PDK under `$PDK_ROOT`. These come with the machine image. scripts/setup.sh installs the Debian packages (Tcl and make) and stops if any of the others is missing. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: frontend (signal and replica input stages), bias, postamp, trim_dac, buffer, comparator, and the hierarchy afe and receiver |
| rtl/ | sar_fsm.sv, run inside ngspice through d_cosim |
| benches/ | ngspice decks, one a figure group, and the bench models of the photodiode source and the limiting amplifier's input pair |
| measure/ | Tcl measurement code for the eye, bit decisions, start-up and offsets |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and one note a design failure |
