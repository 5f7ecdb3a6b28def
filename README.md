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

RESULTS_TABLE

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
| cells/ | one SPICE subcircuit a block: fwdcg, frontend, bias, postamp, trim_dac, buffer, comparator, and the hierarchy afe and receiver |
| rtl/ | sar_fsm.sv, run inside ngspice through d_cosim |
| benches/ | ngspice decks, one a figure group, and the bench models of the photodiode source and the limiting amplifier's input pair |
| measure/ | Tcl measurement code for the eye, bit decisions, start-up and offsets |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and one note a design failure |
