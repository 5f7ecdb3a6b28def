# ponrxtia datasheet

*@GENERATED@*

ponrxtia is a 5 Gb/s optical receiver front end on IHP SG13G2 for the receive path of a passive-optical-network transceiver. It converts the current of a 250 fF photodiode into a differential voltage for the chip's limiting amplifier, with a transimpedance of at least 50 dBohm, and trims its own output offset at start-up.

The input is an active-feedforward common-gate stage, a regulated cascode whose booster (M2 with its load R_B) lowers the input resistance and gives inductive peaking against the photodiode capacitance. A matched replica of that stage, low-passed near 32 MHz, is the pseudo-differential reference. A resistively loaded differential post-amplifier drives one NMOS source follower a side into the limiting amplifier. A 6-bit binary current-steering trim DAC with a half-weight unit sits at the post-amplifier's loads. After reset, with the input dark, a successive-approximation FSM (rtl/sar_fsm.sv) nulls the output offset through the DAC, reading a StrongARM comparator behind a pair of sense gates that can cross its inputs. Every analog device is sg13_lv, resistors are rppd and capacitors are cap_cmim.

Every leaf of the receiver is drawn in Magic from the PDK's device generators and the kit's standard cells: the input stage with its replica (frontend, input and replica in common centroid), the post-amplifier (postamp), the trim DAC (trim_dac, a common-centroid array of unit sinks), the followers (buffer), the bias (bias), the comparator (comparator) and the sense gates with their hold capacitors (sense). The analog front end (afe) is drawn whole as one macro of 214.5 um by 171.2 um (36,704 um2), which places those leaves and the kit's bit and gate drivers and draws the wires between them (layout/afe.tcl). Every bench simulates the whole extracted macro (capacitance only), so no wire load is estimated. The FSM and the strobe's clock gate stay outside the macro.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | input | @FACT:level_in_mv@ mV, set by the IP | photodiode anode. The photocurrent flows into the pin, so outp rises against outn with light |
| outp, outn | output | common mode @FACT:level_outp_mv@ mV at the sign-off corners, higher with fast transistors at 85 C | differential output, DC coupled to the limiting amplifier, whose input pair must be PMOS |
| vdd, vss | supply | 1.14 to 1.26 V | from the on-chip regulator |
| iref | input | 100 uA into the pin | reference current for every mirror |
| clk | input | 0 to vdd, 100 MHz, high for at least 5 ns | trim clock. The comparator is strobed from it only during the trim, and decides within the high phase |
| rst_n | input | 0 to vdd, asynchronous | asserted low. Its release is synchronised to clk inside the FSM and starts the trim, which needs the input dark |
| pd | input | 0 to vdd, asynchronous | high: powered down. Every current stops, the trim setting and the loop's integrator are kept, and in is clamped near vss so that light still has a path |
| done | output | 0 to vdd | asserted once the trim code is held |

The FSM drives the afe macro's fast pin, which sets the average-photocurrent loop's speed. The afe macro's pd and fast pins are on Metal4 at the bottom edge, beside the loop.

The pins of the afe macro lie on metal at its edge: in, b0 to b5 and half on Metal5 at the top edge, outp, outn, iref, sense, swap, strobe, decision, pd and fast on Metal4 at the bottom edge, vdd on a TopMetal2 rail along the top edge and vss on one along the bottom edge. build/layout/afe.lef is its abstract.

The levels of in and of the outputs are from the levels bench, 300 ns after a 100 ns supply ramp, over the four corners of the curve runs (@FACT:levels_run@).

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -40 to 85 C |
| Reference current | 100 uA into iref, which may follow the supply ramp |
| Trim clock | 100 MHz, rising edges clock the FSM. The high phase must last at least 5 ns, because each comparator decision must end within it (decision on q for 1 mV either side of the trip point: @RANGE:comparator_decision@ ns at tt and ff_cold, @RANGE:comparator_decision_low_supply@ ns at 1.14 V; for 0.25 mV: @RANGE:comparator_decision_quarter_low_supply@ ns at 1.14 V) |
| Photodiode | 250 fF. The benches drive it with 8 ps edges |
| Data | 5 Gb/s NRZ. The rows hold 50 uA pp PRBS7, 10 uA pp and 600 uA pp without a bit error (rows low_amplitude and overload). The model gives 10 and 100 uA pp |
| Load | the limiting amplifier's PMOS input pair, about 100 fF on each output |

The figures are held at the following corners. Mismatch rows take 8 fixed-seed samples at each corner (20 for the comparator).

@CORNERS@

## Start-up and trim

The supply ramps to vdd and the receiver must settle within 200 ns (row startup), the couplings of the booster gates and the replica filter included. rst_n must stay low until then, and the benches release it 300 ns after the end of a 100 ns ramp. rst_n clears the FSM at once, but its release passes two flops on clk, so the FSM leaves reset on the third rising edge after it. The FSM then closes the sense gates and searches the six bits from the MSB, with the half unit on the side that raises outp minus outn. It searches a second time with the comparator's inputs crossed, so that the comparator's offset enters with the opposite sign. It keeps the sum of the two codes plus one as a setting in half units, opens the gates, holds the setting and asserts done. At 100 MHz this takes about 276 ns from the release (two cycles of synchroniser and 26 of search, system bench at tt). The comparator's offset cancels, so the residual offset is within half a step (one DAC unit) plus the effect of noise and of the DAC's mismatch.

One DAC unit moves the differential output by about 1 mV, so the step is about 2 mV and the range about plus and minus 64 mV at tt.

With fast transistors and fast passives at 85 C, beyond the four sign-off corners, the trim over the same 8 fixed-seed samples reads 0.08 to 1.37 mV at 1.26 V (`signoff run signoff/ff_hot.toml` on commit 0ad3732) and 0.10 to 1.10 mV at 1.14 V (the crossing ff_hot_low, the trim of `make crossings` on commit 0ad3732), both on the whole extracted receiver.

## Average-photocurrent loop

A loop takes the average photocurrent out of in, so that M1 keeps its 0.35 mA on average at any optical power and the output stays centred. Two NMOS followers sense out1 and out1r, a folded-cascode transconductor integrates their difference on 15 pF, and the integrator drives the gate of the input sink M5 directly. The replica's sink stays on nb, so the loop holds out1 on out1r in the dark too, and the trim removes what the loop leaves.

The loop is fast while rst_n is low, through the trim and for eight clock cycles after done, so that start-up stays within 200 ns and light present after the trim is taken within 80 ns. It is slow while data flow. The currents of the transconductor change with the mode, and they leave over about 1 us when fast falls, so that the loop follows its own change of offset rather than taking a step. The transconductor's NMOS mirror is wide-swing while fast and a standard cascode while slow, so that the slow mode holds out1 - out1r where the fast mode, in which the search runs, held it; an inverter on the ramp changes it late in the fall, once the fast currents have nearly gone. Its output then settles within about 2 us, which the benches wait out before they read the trimmed offset or send data.

| Figure | Value | Row |
|---|---|---|
| Phase margin over 0 to 1 mA of average light, both modes | @RANGE:loop_phase_margin@ deg | loop_phase_margin |
| Settling after a step from 1 mA to dark and back, to 5 mV at the output | @RANGE:loop_settling@ us | loop_settling |
| Closure of the 50 uA pp eye by 72 identical bits | @RANGE:identical_bits@ % | identical_bits |
| Noise that the loop adds to the input-referred noise | @RANGE:loop_noise@ % | loop_noise |
| Output mean at 600 uA pp against the dark level | @RANGE:overload_output_mean@ mV | overload_output_mean |
| Slow corner, 0 to 1 mA of average light | @FACT:loop_slow_khz@ kHz | printed by loop_stability |
| Fast corner in the dark | @FACT:loop_fast_mhz@ MHz | printed by loop_stability |
| Average light that the loop takes, fast, with the output within 5 mV of dark, tt | @FACT:loop_range_ma@ mA | printed by the model bench |

The loop re-centres the input and no more, so a one still takes half the peak-to-peak photocurrent from M1, and above about twice M1's current in peak-to-peak (about 0.7 mA pp) M1 cuts off on the ones and out1 clips. The eye stays open, because a clipped one is still a one, but the output's mean moves away from the dark level: the row overload_output_mean holds it within 5 mV at 600 uA pp, and at the sweep's largest amplitude it moved by @FACT:largest_amplitude_mean_shift_mv@ mV over the corners. The largest amplitude received with no bit error is @FACT:largest_amplitude@ (curve below).

## Power-down

pd stops every current path. The bias cuts the reference diode and pulls nb and gb to vss and pb to vdd, M1's gate falls to vss through its bias resistor, and a switch clamps in near vss so that light arriving in power-down is sunk without current from vdd. M5's gate stays on the loop's integrator, which keeps its voltage, and M5 then carries only photocurrent, because M1 is off. The outputs rise to about @FACT:pd_out_mv@ mV, both alike, so the limiting amplifier sees no difference. The reference current into iref must stop with pd, as the benches' source does.

The FSM takes pd through a two-flop synchroniser. While pd is high it holds and strobes nothing. After an ordinary wake it keeps its setting and done, and the loop wakes slow with its integrator as it was. A trim that pd interrupts, or a reset released in power-down, starts again 64 cycles after pd falls, with done low until it ends.

| Figure | Value | Row |
|---|---|---|
| Supply current in power-down with 1 mA of light, tt | @VALUE:powerdown_current:tt@ uA | powerdown_current |
| Wake, pd falling to a dark output within 1 mV of its trimmed level | @RANGE:wake@ ns | wake |
| Dark offset after the wake, no new trim | @RANGE:function_dark_offset@ mV | function_dark_offset |

## Results

@RUN@

In the last column, "whole extracted receiver" means that the bench simulates the extracted afe macro with every leaf and wire in it, "model" the real-number model fitted from that corner's transistor runs, and "RTL in Icarus" and "routed FSM" the logic. A row that the run did not measure is listed without a figure. Stretch rows are printed and gate nothing. The rows from the booster's Q onward are the project's own, on design figures that the specification's rows rest on.

@RESULTS@

## Curves

The curves come from bench runs that `make datasheet` starts afresh, at the corners that each caption names. They are not the run of the results table, and each caption says which run made it.

### Transimpedance

@FIGURE:transimpedance@

### Input-referred noise

@FIGURE:input_noise@

The noise is from .noise. ngspice's devices are silent in a transient, so the eyes below carry no noise.

### Eye from the transistors

@FIGURE:eye_tt@

### Eyes from the model

@FIGURE:eye_model_10ua@

@FIGURE:eye_model_100ua@

### Eye against input amplitude

@FIGURE:eye_amplitude@

### Offset over the mismatch samples

@FIGURE:offsets@

### Layout

@FIGURE:afe_layout@

@FIGURE:frontend_layout@

@FIGURE:postamp_layout@

@FIGURE:trim_dac_layout@

@FIGURE:buffer_layout@

@FIGURE:bias_layout@

@FIGURE:comparator_layout@

@FIGURE:sense_layout@

@FIGURE:loop_layout@

## What changed from the published 90 nm design, and why

The input stage follows M. Dolatshahi, S. M. Mirsanei, M. Amirkhan Dehkordi and S. Zohoori, "Investigation of the Effect of Adding an Active Feedforward Network with an Inductive Behavior to a Common-Gate Topology as a Transimpedance Amplifier for Wide-Band and Low-Power Communication Applications", Journal of Nonlinear Systems in Electrical Engineering, vol. 6, no. 2, 2019 (the paper's own English title; its body is in Persian, and its section titles are given here in translation). Section 2, "Proposed circuit", derives the booster's inductance L = (Cgs1/gm1)[(ro2||ro4) - 1/gm1], where ro2||ro4 is the booster's load R_B. Section 3, "Simulation results", gives the 90 nm figures quoted below.

The published design is a single common-gate stage with a transistor load, which the paper uses alone as the transimpedance amplifier. ponrxtia adds the replica, post-amplifier, followers and trim, so its gain, bandwidth and power belong to the whole receiver. This design's transimpedance, bandwidth, power, noise and peaking are from the run named under Results, and a range is over the corners of that run. Its input resistance and input pair are from the booster bench in the curve runs at the four corners (@FACT:booster_run@).

| Figure | Published, 90 nm (Section 3) | ponrxtia |
|---|---|---|
| Process | 90 nm CMOS, BSIM4 models in HSPICE | IHP SG13G2, sg13_lv devices |
| Supply | 1 V | 1.14 to 1.26 V (1.2 V at tt) |
| Photodiode | 250 fF | 250 fF |
| Transimpedance | 41 dBohm, one stage | @VALUE:transimpedance:tt@ dBohm differential at tt |
| Bandwidth | 8.75 GHz | @RANGE:bandwidth@ GHz |
| Power | 5.8 mW | @VALUE:power:tt@ mW at tt, whole receiver |
| Input-referred noise | 1.44 uA rms up to 10 GHz | @VALUE:noise:tt@ uA rms from 1 MHz to 3 GHz at tt |
| Input resistance | 39.8 ohm | @FACT:booster_rin_ohm@ ohm at 100 MHz |
| Peaking | a peak near 3.5 GHz, from the booster's inductance | @RANGE:peaking@ dB, above 200 MHz @RANGE:peaking_high_frequency@ dB (see below) |
| FOM1, transimpedance in ohm times bandwidth in GHz over power in mW | 161 | @VALUE:figure_of_merit:tt@ at tt, whole receiver, dark power |
| Complex pole pair with the booster | 4.637 ± j6.727 GHz, which is Q of about 0.88 | input pair at Q of @FACT:booster_q@, f0 of @FACT:booster_f0_ghz@ GHz |

The paper's comparison table (Section 3) also lists an inductorless 130 nm CMOS receiver with a 250 fF photodiode at 50.1 dBohm, 7 GHz and 7.5 mW, which is FOM1 299. Our FOM1 counts the replica, post-amplifier, followers and bias in the power, and the 100 fF limiting-amplifier load in the bandwidth.

The Q of the published pair is our reading of those poles (the magnitude over twice the real part), as the paper gives them. The paper gives no peaking figure in its text, only the frequency of the peak.

### Sizing

| Device | Published, W/L (Section 3, table of transistor sizes) | ponrxtia |
|---|---|---|
| M1, common gate | 222 | 15 um by 0.13 um (W/L 115), 0.35 mA |
| M2, booster | 222 | 20 um by 0.13 um (W/L 154), 0.27 mA |
| M3, drain load | 66, a transistor | R_D, an rppd of 340 ohm |
| M4, booster load | 22, a transistor | R_B, an rppd of 2.8 kohm |
| M5, input bias sink | 277 | 35 um by 0.5 um (W/L 70) in 5 um fingers, 0.35 mA |

- M1 is kept small. Its drain shares the out1 node with the post-amplifier's gates and their Miller capacitance, and that node, not the input, sets the bandwidth here (design review, R2 and R11). The published stage drives only its own load.
- Both loads are resistors. R_D sets the first stage's gain and the output level that the post-amplifier's tail needs, and R_B moves only with the resistor corner, which holds the booster's Q over process and temperature.
- M5 is long and drawn in 5 um fingers like the nb diode, so that it mirrors nb at the intended density and leaves the input node a high resistance.

### Bandwidth

The out1 node sets the bandwidth, since it carries the post-amplifier pair's gate on R_D. M1 was narrowed from 25 to 15 um, which takes its drain capacitance off out1 and costs nothing in gain, and the whole macro replaced the 30 fF wire estimate on out1 by 2.5 fF of drawn wire. Together these took the bandwidth at ss_hot from 3.08 to 3.53 GHz before the modes. The loop's followers on out1 and out1r and the wires of the larger macro then took it to @VALUE:bandwidth:ss_hot@ GHz (note "Bandwidth with the modes"). The 4 GHz stretch row is still missed at ss_hot: the note "Bandwidth toward 4 GHz at every corner" gives the four attempts and why the three poles of input stage, post-amplifier and followers cannot all move up at 1.14 V within the transimpedance, output level and power rows. With a 300 fF photodiode the bandwidth is at least @VALUE:bandwidth_300ff:ss_hot@ GHz (row bandwidth_300ff).

### Supply

The published stage runs from 1 V. ponrxtia takes 1.14 to 1.26 V from the chip's regulator. With sg13_lv devices, a DC-coupled booster needs V_GS2 plus V_GS1 plus the saturation voltage of M5 below the supply, which leaves M4 30 to 60 mV at 1.14 V and -40 C (design review, R4). We therefore broke both DC ties. M2's gate is driven from in through 1 pF and biased from gb through 5 kohm, and M1's gate is driven from bst through 0.6 pF and biased from vdd through 20 kohm, so in sits at vdd minus V_GS1 whatever the drop on R_B. The couplings' corners are near 13 and 32 MHz, below the lowest spectral line of 5 Gb/s PRBS7 (39 MHz). Below them the stage works as a plain common gate, whose current gain is the same, so the transimpedance holds down to 1 MHz (see the transimpedance curve). Both couplings sit inside the booster loop, which stretches their settling by about 1 + A, so they were sized for start-up within 200 ns.

### Peaking and the booster's Q

In the published design R_B is ro2||ro4 of two saturated transistors. The design review worked out that in this kit such a load makes R_B several kilohms, the pair's Q 2 to 5 and the peaking 5 to 10 dB (design review, R1). Here R_B is a 2.8 kohm rppd and M2 carries 0.27 mA, so the booster's gain A is @FACT:booster_gain@ and the input pair sits at @FACT:booster_f0_ghz@ GHz with Q of @FACT:booster_q@. The booster bench reads the pair de-embedded from the out1 pole, as the note "Booster Q below its target" describes. The pair's rise holds the response up near the out1 pole (design review, R11), rather than extending a single stage to 8.75 GHz.

The peaking row reads @RANGE:peaking@ dB. Below 200 MHz the response has a shelf near @FACT:shelf_mhz@ MHz from signal on nb and the replica filter's feedthrough (note "Low-frequency shelf in the peaking figure"). Above 200 MHz it rises @RANGE:peaking_high_frequency@ dB above midband (row peaking_high_frequency), and at most @FACT:hf_peak_db@ dB in the curve runs, so the booster loop is well damped with the photodiode and the post-amplifier's load.
