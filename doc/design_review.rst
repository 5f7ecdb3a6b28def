Design review
=============

The plan was reviewed before design work by readers who had only the specification, the plan and the locked limits. They worked concrete cases through it and reported faults that they could show. The table keeps each finding, with the fix that went into the design and the bench that now covers it. Figures in the last column are from the schematic, in the named bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - A saturated booster load M4 makes R_B several kilohms, so the input pair's Q is 2 to 5 and the transimpedance peaks by 5 to 10 dB at tt and ff_cold.
     - blocker
     - M4 is a resistor. The first cut used an rppd of 425 ohm and reached Q of only 0.71 to 0.72 (doc/notes/booster-q-below-target.md). As built, M4 is an rppd of 2.8 kohm in cells/frontend.spice, which became possible once M1's gate was AC coupled from bst (R4, R11), and the input pair sits near 5 GHz with a de-embedded Q of 0.87 to 0.96 over the four corners on the drawn core.
     - booster bench prints booster_q, booster_f0_ghz and booster_gain at every corner. The ac bench's peaking_db row holds the loop's stability at every corner.
   * - R2
     - The CG drain pole is co-dominant at 1.4 to 4.4 GHz, so bandwidth falls to 2.2 to 2.9 GHz at ss_hot.
     - blocker
     - Every pole is derived from device capacitance. The first cut had the post-amplifier near gm/ID 9.7 and R_D of 347 ohm. As built, the pair runs at gm/ID 8.3 (1.5 mA a side into 160 ohm, gain near 1.8 on the postamp block bench) and R_D is 340 ohm. The pair's Miller load puts out1 near 4 GHz rather than the planned 6.5 GHz, which costs the 4 GHz stretch row but keeps the 3.0 GHz limit.
     - ac bench prints the out1 and post-amplifier output poles, and gm/ID, Cgg and Cgd of M1 and the pair, at every corner. Row bandwidth.
   * - R3
     - The replica's noise equals the signal stage's, which gives 1.58 uA at ss_hot against 1.5 uA.
     - blocker
     - The replica's output is low-passed by 2.5 kohm and 2 pF before the post-amplifier (doc/notes/replica-filter-feedthrough.md gives why not 5 kohm and 1 pF). As built, the 2 pF is split 1.86 pF to a lagged copy of vdd and 0.14 pF to vss for supply rejection (R10).
     - noise bench prints each device's share and the totals signal_stage_ua, replica_ua and rest_ua at every corner. Row noise.
   * - R4
     - Two stacked V_GS leave M4 30 to 60 mV at ss_cold, so the booster collapses.
     - major
     - The booster is AC coupled through 1 pF at M2's gate. The first cut biased that gate from gb through 20 kohm. As built, gb feeds it through 5 kohm, and M1's gate is AC coupled too, from bst through 0.6 pF with 20 kohm from vdd, so that the couplings settle within start-up (doc/notes/startup-booster-couplings.md). doc/notes/level-plan-ss-cold.md has the first cut's margins.
     - levels bench, a transient from the supply ramp read at 300 ns, prints the margin above saturation of M1, M2, M5, the follower sinks and the post-amplifier tail, and the drop on M4.
   * - R5
     - The SAR truncates, so the residual is one-sided and reaches 5.2 mV at ss_hot.
     - major
     - A half-weight DAC unit sits on the raising side during the search and moves across at done, so the kept code rounds. Comparator PMOS pair of 64 um by 0.5 um (32 um2 each). Later, a second search through crossed sense gates cancels the comparator's offset, and the kept setting is the sum of both searches plus one half unit (doc/notes/trim-residual-at-comparator-limit.md).
     - trim_dc bench: 20 uA and 23 uA of DC photocurrent, the kept setting compared with the null predicted from dark readings (setting_error, row trim_rounding). The logic bench around the model sweeps the offset from -66 to +66 mV in 0.1 mV steps, with +10.9 mV keeping code 37, and holds every kept setting within one half unit of the null. Row logic_bench.
   * - R6
     - Each trim decision samples the full-bandwidth output noise, comparable to half a step.
     - major
     - A 0.5 pF cap_cmim behind each sense gate limits the comparator's input to about 300 MHz.
     - sense_noise bench: .noise at the comparator's inputs with the gates closed (an estimate, since the transient is noiseless). The logic bench runs 1 mV rms of output noise, and 1 mV rms in every decision, each with a comparator offset of plus and minus 3.9 mV, holds each kept setting to the null within an allowance of 5 sigma of the decision noise, and counts the residuals above 5 mV (none since the crossed search). Row logic_bench.
   * - R7
     - The DAC unit ignored the follower's gain and the pair's ro, so step and range fall short.
     - major
     - The unit is sized for 1.025 mV at the output from R_L, the pair's ro and the followers' gain of 0.85. The first cut needed about 6.1 uA a unit. As built, with the post-amplifier's loads at 160 ohm, a unit carries 8.1 uA, copied from a local diode of nine units (doc/notes/dac-unit-on-nb.md, doc/notes/dac-step-after-load-change.md).
     - dac bench prints step_mv, range_mv and follower_gain at tt.
   * - R8
     - The FSM had no strobe or sense output.
     - minor
     - sar_fsm drives code, half, sense, swap, strobe_en and done, and the strobe is clk through sg13g2_lgcp_1.
     - system and trim benches run the FSM through d_cosim. The logic bench counts exactly twelve strobes in each trim (six straight, six crossed) and none after done, with the strobe made by a behavioural copy of the latch clock gate. Row logic_bench.
   * - R9
     - The offset read at code 0 includes the DAC's full scale.
     - minor
     - offset_before_mv is derived within the trim run from the readings at code 0 and at the kept code (measure/trim.tcl).
     - tests/measure/trim.test.tcl: a known answer, both orders, code 0 alone, and equal or out-of-range settings that must fail.
   * - S1
     - An output common mode of 0.25 to 0.40 V turns off an NMOS limiting-amplifier pair, and plain 100 fF loads hide it.
     - major
     - The output common mode is an interface figure that needs a PMOS input pair in the limiting amplifier. The benches load the outputs with such a pair (benches/la_input.spice) sized for about 100 fF a side.
     - ac, noise, eye, system and trim benches use the PMOS pair. The ac bench prints its input capacitance.

Review of the first cut
-----------------------

The first cut was reviewed once by running its benches, and benches written for that review, at the corners and at crossings, and once by reading its netlists, benches and measurement code. Each finding and its fix follow. Unless a row says otherwise, figures come from the sign-off run on the drawn core: frontend and postamp simulated from their extracted layouts (capacitance only), the other blocks from their schematics with estimated wire loads, at tt, ss_hot, ss_cold and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R10
     - The replica filter's capacitor returned to vss, so above its 32 MHz corner out1 followed supply ripple and out1r did not. The differential output moved by +2.2 dB per volt of vdd at tt (supply bench, first cut).
     - major
     - A capacitor to vdd alone left -6.6 dB, because out1 carries only 0.93 of the ripple and lags it behind its own pole. The filter capacitor is split 1.86 pF to ripple, a copy of vdd through 40 ohm and 0.5 pF (a 20 ps lag), and 0.14 pF to vss. The attempts and their figures are in doc/notes/supply-rejection-replica-filter.md. What remains near 1 GHz is the difference between that fixed split and out1's share, which moves with gm1 and M5's output resistance.
     - Project row supply_rejection, at most -20 dB from 1 MHz to 1 GHz: -28.0 dB worst (ss_hot), -30.6 dB best. The planted fault tests/faults/replica_lowpass_return.patch (the capacitor to vss in both views) fails it.
   * - R11
     - 3.29 GHz at ss_hot with out1 near 4 GHz left too little margin for extraction.
     - major
     - Wire loads in afe raised to 30 fF on out1 and out1r and 25 fF on pa_p and pa_n. M1's gate is coupled from bst and biased from vdd, so R_B could rise to 2.8 kohm and set the input pair near 5 GHz with Q near 1, whose rise holds up the response near the out1 pole. M1 and M5 run at 0.35 mA, the post-amplifier at 3 mA into 160 ohm (doc/notes/bandwidth-with-wiring-estimates.md). Schematic: 3.62 GHz at ss_hot. The drawn core lost 11 %, most of it to capacitance on g1 and bst (doc/notes/frontend-layout-booster-node-capacitance.md). The 4 GHz stretch row is missed.
     - Row bandwidth: 3.21 GHz worst (ss_hot), 4.01 GHz best, transimpedance at least 53.07 dBohm (ff_cold). Power 8.35 mW at tt.
   * - R12
     - The peaking figure was a shelf near 11 MHz, not the booster.
     - minor
     - The shelf is signal on nb (filter corner near 13 MHz) together with the replica filter's feedthrough near 32 MHz; the gb line plays no part (doc/notes/low-frequency-shelf.md). At 0.2 dB it is left as it is.
     - The ac bench prints shelf_db, shelf_mhz, hf_peak_db and hf_peak_ghz apart. Row peaking: 0.26 dB worst (ss_cold).
   * - R13
     - The post-amplifier tail sat 10 mV above saturation at ss_hot.
     - minor
     - out1 now sits near 1.0 V at ss_hot, since M1's current through R_D was halved (doc/notes/postamp-tail-margin.md).
     - Project row margin_tail, tightened to at least 50 mV: 78.6 mV worst (ss_hot). At the crossings, 98 mV worst (doc/notes/crossings.md).
   * - R14
     - The ac, levels and noise benches read frontend and postamp devices by schematic name, which fails once those blocks are extracted.
     - major
     - frontend holds both stages flat, so that its inner nets keep their names, and the layouts label them. The benches read node voltages, probe twins (copies of M1, M2, M5, the pair and the tail driven from the real nodes) and noise per block.
     - Every bench of the sign-off runs with frontend and postamp extracted.
   * - R15
     - system_post decided against the period mean and never read done or the dark level, so an FSM stuck in reset still gave 0 bit errors.
     - major
     - The post step fails when done is low at the start of the dark window, prints the dark difference over the 20 ns before the data, and decides each bit against the period mean less that dark level (measure/eye.tcl, with tests of a dark offset of either sign).
     - Rows function_tt and function, and project row function_dark_offset (at most 5 mV): 0.55 mV worst. Two scratch copies, system bench at tt on the first-cut schematic: with reset held past the run the post step failed ("the FSM had not raised done by 580.0 ns") and function_tt was not measured; with the comparator's decision inverted in sar_fsm, 64 bit errors and a dark offset of 64.9 mV.
   * - R16
     - booster_q was read where the whole stage lagged 90 degrees, so the out1 pole sat inside it.
     - major
     - The booster bench injects a test current at out as well as at in and fits f0 and Q on the ratio of the two responses. De-embedded, the first cut's pair sat at 9.2 GHz with Q 0.74 at tt (doc/notes/booster-q-below-target.md).
     - Project row booster_q: 0.96 worst (ss_cold).
   * - R17
     - trim_rounding took the offset and unit from the kept code's own reading, so it passed whenever the residual was under one unit.
     - major
     - trim_dc trims dark, then with 20 uA and with 23 uA in one transient. The kept code of each lit trim is predicted from the dark readings and the reading at code 0 with light, never from its own result. 23 uA puts the rounding position near three quarters between two codes at tt, and the post step fails if it leaves 0.6 to 0.9 (measure/trim.tcl, with tests).
     - Project row trim_rounding. A scratch copy with the half unit held on the lowering side during the search (a truncating search), trim_dc at tt on the first-cut schematic: the first case kept the predicted code and the second kept 36 against 37, code_error 1.
   * - R18
     - The comparator was characterised at 0.35 V only.
     - minor
     - The comparator bench takes the common mode as a parameter. At ss_hot (1.14 V, 85 C) the PMOS pair does not resolve at 0.5 V, which the outputs never reach there (0.31 V).
     - Project rows comparator_offset_common_mode (0.25 and 0.5 V at ss_cold and ff_cold, 20 samples): 1.19 mV worst (ff_cold, 0.25 V). comparator_decision_low_supply (0.25 and 0.45 V at ss_hot and ss_cold) and comparator_decision (0.25 and 0.5 V at tt and ff_cold): 4.13 ns worst (ss_hot, 0.25 V), within the strobe's 5 ns high phase.

Review of the drawn core
------------------------

The drawn core was reviewed once by running a clean clone's .ci/run and benches written for that review, and once by reading its netlists, layouts, benches, FSM, model and datasheet. Each finding and its fix follow. Unless a row says otherwise, figures come from the sign-off run named in the README, with every leaf drawn and extracted (capacitance only) and only the wires between blocks estimated in afe.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R19
     - Every flop of sar_fsm reset straight from rst_n, and START's assignments happen on one edge, so a release inside the flops' recovery window could leave the state one edge ahead and keep about +32 mV of offset.
     - major
     - rst_n now clears a two-flop synchroniser and every state flop at once, and its release reaches the state flops only through the synchroniser on clk, so the FSM leaves reset on the third rising edge after the release. flow/constraint.sdc no longer assumes a synchronous release: rst_n is a false path, and the state flops' reset pins are timed for recovery and removal against clk.
     - Logic bench (row logic_bench): 27 releases of rst_n at phases of clk from 0.1 ns before an edge to 0.1 ns after it and every 0.5 ns across the period, each checking that every output leaves reset on the third edge together, and 30 reassertions of reset in every state: 0 failed checks. An RTL simulation settles a release at the edge itself by event order, so it shows the rule but never a recovery race. The flow (rows logic_setup_slack, logic_hold_slack) times that race: recovery slack 8.51 ns (slow) and removal slack 0.12 ns (fast) at the state flops. Neither shows the first synchroniser flop going metastable, which the second flop's whole cycle absorbs.
   * - R20
     - The comparator's decision rows timed ln crossing 0.5 V and never checked which way the comparator decided.
     - major
     - benches/comparator.sp times q at vdd/2 from clk at vdd/2, one decision 1 mV and one 0.25 mV either side of the trip point, and voids the run when q ends on the wrong side. Timed this way, the drawn comparator missed the 5 ns high phase at ss_hot, so its tail was widened to 6 um and its output inverters were replaced by skewed ones of its own, which switch earlier in the regeneration (doc/notes/comparator-decision-on-q.md has the attempts). The datasheet states a clock high time of at least 5 ns.
     - Rows comparator_decision, comparator_decision_low_supply and the new comparator_decision_quarter and comparator_decision_quarter_low_supply. Worst on the extracted comparator: 4.05 ns for 1 mV and 4.63 ns for 0.25 mV (ss_hot, 0.25 V), 2.97 and 3.32 ns at tt. Offset rows run the same deck without the timed decisions, so a slow decision voids only a decision row; the offset sigma is 0.95 mV worst (ff_cold).
   * - R21
     - benches/postamp_block.sp biased the pair at the first cut's 0.9 V.
     - minor
     - Each input sits at R_D (340 ohm) from vdd, carrying 0.35 mA drawn by a copy of M5 from nb, so the pair is biased at the built out1 level at each corner: 1.045 V at tt, 0.979 V at ss_hot, 1.111 V at ff_cold. The limiting amplifier's input pair is the load.
     - Row postamp_gain (signoff/postamp.toml): 1.78 at tt, 1.74 at ss_hot, 1.81 at ff_cold, against at least 1.6.
   * - R22
     - The crossings' trim ran without mismatch samples, so it never trimmed a real offset.
     - minor
     - `make crossings` runs the trim with the 8 fixed-seed samples at each of the five crossings.
     - doc/notes/crossings.md gives the offsets before and after trim, sample by sample.
   * - R23
     - A clean .ci/run took 201 CPU-minutes.
     - major
     - The trim benches start the clock 35 ns before the reset release, stop 24 ns after done and limit their step to 0.5 ns rather than 50 ps (a tt trim went from 131 s to 57 s, its readings within 1 uV). A relative tolerance of 1e-3 halved that again, but one mismatch sample at a crossing then stopped on "timestep too small" during the trim, so the benches keep the project's 1e-4. The system bench stepped at most 50 ps and the eye bench 10 ps. The trim, trim_dc and system benches now limit their step to 2 ns (R36). The comparator's offset is found by ten halvings, and its offset runs skip the timed decisions. No sample, corner or row was dropped.
     - .ci/run prints its real and user time; the README gives both.
   * - R24
     - The first rows of this table showed the first cut's values.
     - minor
     - R1 to R8 now state the fix as built, or what replaced it.
     - reading
   * - R25
     - The overload margin fell when M1's current was halved, and no row watched it.
     - minor
     - Project row overload: 0 bit errors at 400 uA pp PRBS7 at every corner, from the eye bench at that amplitude (trim code at mid scale), decided against the period mean less the dark level. The average-photocurrent loop is to take it to 600 uA pp.
     - Row overload: 0 errors at every corner, eyes of 156.7 mV (ss_hot) to 178.5 mV (ss_cold).

Review of every leaf drawn
--------------------------

The design with every leaf drawn (wires between blocks still estimated) was reviewed once by running a clean clone's .ci/run and benches written for that review, and once by reading what had changed. The plan for bandwidth and the macro was then read against those figures (R37 to R41). The figures of R31 and R37 to R41 come from `signoff sim` runs of the named bench on the whole extracted afe macro (layout/afe.tcl, capacitance only), made at the four corners while the work was merged. Those of R32 to R35 come from runs on the extracted leaves with the earlier wire estimates, and those of R36 and R40 from benches timed at tt. The README gives the sign-off run itself.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R31
     - With every leaf extracted the bandwidth was 3.08 GHz at ss_hot (2.7 % margin), and a 300 fF photodiode gave 2.99 GHz.
     - major
     - M1 narrowed from 25 to 15 um (three fingers, the replica alike), the replica filter's ripple copy retuned from 20 to 12 ps, and afe drawn as one macro, which puts 2.5 fF of wiring on out1 where 30 fF was estimated. Four attempts at 4 GHz are recorded in doc/notes/bandwidth-four-gigahertz.md with the analysis of what limits it. The stretch row stays missed at ss_hot.
     - Rows bandwidth and bandwidth_300ff (new, at least 3.0 GHz with 300 fF at every corner): 3.53, 3.91, 3.92 and 4.37 GHz at ss_hot, tt, ss_cold and ff_cold, and 3.37 GHz worst with 300 fF (ss_hot). New project rows transimpedance_margin (at least 53 dBohm, 53.05 worst at ff_cold), noise_margin (at most 0.9 uA, 0.81 worst), peaking_high_frequency (at most 1 dB, 0.25 worst), power_budget (at most 12 mW at tt) and figure_of_merit (FOM1 at least 199 at tt, 226).
   * - R32
     - The sense cell's row judged the step at equal outputs, and a crossed pair wired straight passed LVS and every row.
     - major
     - benches/sense_block.sp loads the hold nodes with the drawn comparator and reads the held difference over outn minus outp at the first crossed strobe instant, 20 ns after swap, at 64 mV. trim_post prints the straight and crossed codes. Planted fault tests/faults/sense_cross_wired_straight.patch wires the crossed gates straight in the schematic and the layout alike.
     - Rows sense_held_crossed (tt and ff_cold, 0.25 and 0.5 V) and sense_held_crossed_low_supply (ss_hot, 0.25 and 0.45 V), 0.98 to 1.02: 0.985 to 1.000. The fault reads -1.000 at every point and is caught by `signoff run signoff/sense.toml`.
   * - R33
     - ac, noise, eye and trim found their operating points only by the transient fallback.
     - minor
     - The benches start the latch's qb, the comparator's tail and the hold nodes by .nodeset and allow 500 Newton iterations (doc/notes/operating-point-start.md). At ff_cold the direct solve of the signal path still needs ngspice's stepping, and the latch settles half-way there; no row of those benches reads it.
     - No fallback in ac, noise and eye at tt, ss_hot and ss_cold on the extracted leaves; out1, pa_p and outp in ac, noise and eye agree with the levels bench to 0.1 mV at tt.
   * - R34
     - trim_dac_block biased the pair at 0.9 V, the half unit was never stepped, the bias row would pass a half-width gb diode, the rppd noise check was never judged, and a layout comment promised undrawn dummies.
     - minor
     - The DAC bench sits at the built out1 level through R_D and a copy of M5. Row dac_half_step holds the half unit at 0.4 to 0.6 of the mean LSB. Rows on the nb, pb and gb copies in bands at each corner. Project row rppd_noise fails below 0.8 of sqrt(4kTR). layout/comparator.tcl's comment says the latch PMOS row has no dummies.
     - dac_half_step 0.479 to 0.500 over 8 samples at three corners; dac_dnl at most 0.22 LSB. gb copy 309 to 341 uA in a 240 to 410 uA band, and 614 uA with one gb finger removed. rppd_noise 1.000 at every corner.
   * - R35
     - The trim's 0.5 ns step limit had been compared at tt only.
     - minor
     - One ss_hot sample was run at 0.5 ns and at 50 ps (doc/notes/trim-tolerance-timestep.md). The trim benches now step at most 2 ns, which binds only between clock edges, and the comparator's decision rows are timed in their own bench.
     - Same codes (34, 33, kept 34) and offsets within 10 nV at both limits; decisions read up to 58 ps early at 0.5 ns.
   * - R36
     - Pinned to two cores the sign-off took 96 of its 100 CPU-minutes before the receiver is drawn as one macro, which is expected to add 8 to 20.
     - major
     - Each bench was timed at tt and the cost scaled to CI's runs. The trim is close to half of it and keeps its steps, set by the clock edges. The step limit of trim, trim_dc and system is 2 ns (system at tt from 184 s to 116 s), the comparator, dac and noise benches go straight to gmin stepping (dac from 41.5 s to 16.2 s). The booster-load fault stays on the model's Q, since one circuit fault must move a figure of the model. No sample, corner, row or fault was dropped.
     - doc/notes/signoff-cpu-cost.md: about 980 CPU-seconds less, so about 80 CPU-minutes expected. The trim's worst start-up moved from 166.62 ns to 166.89 ns (ss_cold, sample 8), its worst offset after trim stayed at 1.1046 mV (ff_cold, sample 2). The whole .ci/run was not repeated.
   * - R37
     - 600 uA pp without the loop needs more M1 current than the tail, transimpedance and noise allow.
     - blocker for that target
     - The overload row stays at 400 uA pp here and moves to 600 uA pp with the average-photocurrent loop. M1's current and R_D's drop are unchanged.
     - Row overload: 0 errors at 400 uA pp at every corner on the whole macro.
   * - R38
     - Neutralising the first pair's Cgd takes nothing off out1, and a DAC cascode buys under 1 %.
     - major
     - Neither was built. Measured on the macro's leaves at ss_hot, the pair's gate is 51 of out1's 82 fF, and most of it is Cgs, because the tail node's capacitance keeps the source from following. A cascode on the pair (attempt 4) left the pair in triode at 1.14 V and cost 1.5 dB.
     - doc/notes/bandwidth-four-gigahertz.md
   * - R39
     - A second gain stage after pa has no tail headroom at 1.14 V.
     - major
     - No stage was added. The gain trades that were tried (attempts 2 and 3) kept each stage's gm over its node capacitance, with the output common mode (260 mV at ss_cold) and the tail's margin (80 mV at ss_hot) fixing the drops.
     - margin_tail 80 mV and output_common_mode 260 mV at their worst corners on the macro.
   * - R40
     - The logic bench's Icarus run took 331 s, twice (clean and under its fault), from 1823 generated instances at a 1 fs resolution, and running its cases in parallel would save no user time.
     - major
     - The cases run one after another on one model and FSM, with the 1 ps cases on a second pair beside them. The model takes each case's settings through a restart task and is halted between cases, at a 1 ps resolution. Every case and check is kept.
     - Logic bench: 130 s, failures = 0 and the same summary of every set as before; 133 s and failures = 1377 under crossed_sum_not_centred. The model bench's tables are unchanged byte for byte at tt.
   * - R41
     - The model bench listed the leaves and included cells/afe.spice, so once afe is drawn it would fit the model to leaves joined by ideal wires.
     - major
     - The model bench's cell list names afe and the kit cells, and its deck takes afe from the netlist alone.
     - model_bandwidth: 4.1 to 4.8 % at the four corners against the whole macro.

Review of the plan for the modes
--------------------------------

The plan for power-down and the average-photocurrent loop was read once against the design with the whole macro drawn, and the cases R26 to R30 were worked out before the design. R42 to R54 were found while it was built. Unless a row says otherwise, the figures come from `signoff sim signoff/ponrxtia.toml` runs of the named bench at the four corners on the whole extracted afe macro (capacitance only), the loop benches on the extracted bias, frontend and loop leaves; the README gives the sign-off run itself.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R26
     - The loop only re-centres, so a one still takes half the peak-to-peak current from M1, and M1 cuts off on every one above about 0.7 mA pp.
     - blocker for a 2 mA pp row
     - The overload row is 600 uA pp, acquired in the loop's fast window with the trim code at mid scale. No 2 mA pp row was made. Above 0.7 mA pp M1 does cut off and out1 clips, but the eye stays open, because the clipped level is still a one: what moves is the output's mean.
     - Rows overload (0 errors at 600 uA pp at every corner) and overload_output_mean (at most 5 mV, 4.86 mV worst at ff_cold). The datasheet's amplitude sweep (sweeps/amplitudes.toml, eye bench, 10 uA to 1 mA pp at the four corners) had 0 errors at every point; the output mean moved by 8.3 to 13.5 mV at 1 mA pp.
   * - R27
     - Power-down left current paths (M1's gate at vdd, M5 on the loop) and an undriven input under light.
     - major
     - M1's gate is fed through a PMOS supply switch and falls to vss through its bias resistor; the bias cuts its reference with a PMOS switch and pulls nb and gb to vss and pb to vdd; an NMOS clamp on in (and on the replica's input) takes the photocurrent. M5's gate stays on the integrator: with M1 off, M5 has no path from vdd and carries only photocurrent, and the integrator needs no charge back at the wake (doc/notes/power-down.md). Planted fault tests/faults/supply_switch_diode.patch leaves M1's supply switch conducting.
     - Row powerdown_current (at most 10 uA at tt, from a transient with 1 mA of light): 2.62 uA at tt, 1.62 to 3.44 uA over the corners. Row wake (at most 500 ns): 127 to 251 ns. frontend.toml rows power_down_current, power_down_clamp and power_down_wake; the fault is caught there at 154 to 333 uA.
   * - R28
     - The FSM would trim a front end that is off or still settling.
     - major
     - pd passes a two-flop synchroniser; the FSM holds with no strobes while pd is high; a trim that pd interrupts, or a reset released in power-down, restarts 64 cycles after the wake with done low until it ends (doc/notes/fsm-power-down.md).
     - Logic bench group 2 (tb/power_case.sv): pd in every state, in the reset synchroniser, with reset, with the clock stopped and in ordinary wakes, each case checking the cycle counts and the new trim's code. With WAKE_CYCLES at 4 in a copy of the RTL, 36 cases failed. The system bench sleeps 100 ns under 1 mA of light after the trim and receives 50 uA pp without a new trim: 0 errors and at most 1.87 mV of dark offset.
   * - R29
     - A slow corner of at most 100 kHz cannot settle in 10 us, and the corner moves with M5's current and the process.
     - major
     - The slow corner sits in the window that both rows allow: a folded-cascode transconductor with 2 uA currents on 15 pF, fast currents of 150 uA switched in behind a 1 us ramp (doc/notes/loop-fast-mode.md, three cuts). The loop block's row bands the slow transconductance at 10 to 70 uS.
     - loop_stability: slow corner 192 to 1228 kHz over 0 to 1 mA of light and the corners, fast corner 6.1 to 16.8 MHz dark, least phase margin 68.5 deg (ff_cold). Rows loop_settling (at most 10 us): 1.30 to 3.92 us; loop_ringing: under 0.001 mV; identical_bits (at most 10 %): 0 to 0.35 %.
   * - R30
     - The light rows would cost many times the sign-off budget.
     - major
     - Light is acquired in the loop's fast window and each light row reads under 1 us of data; the 10 us settling runs on the bias, frontend and loop alone with DC light steps; the long slow-mode records (settling, 72 identical bits) run on the model.
     - CPU seconds of each new bench's run at tt in the .ci/run of commit 10eb136, pinned to two cores, from its run folder: eye 24 s at 50 uA and 40 s at 600 uA pp, identical_bits 20 s, system 114 s (power-up, trim, both data runs, power-down and wake), loop_settle 23 s, loop_stability 7 s, sleep 5 s. That .ci/run took 5670 s of user time, 94.5 CPU-minutes against the budget of 100 (doc/notes/signoff-cpu-cost.md).
   * - R42
     - In the macro the frontend's nb tap joined replica_in, so the replica's input sat on nb.
     - major
     - The tap moved 1 um along nb's track (doc/notes/afe-macro-nb-tap-replica-in.md).
     - signoff/afe.toml: LVS match and zero DRC errors.
   * - R43
     - The bias's NMOS reference switch ran out of overdrive at ss_cold and carried supply ripple onto nb.
     - major
     - The switch is a PMOS with its gate on pd, in its own well (cells/bias.spice, layout/bias.tcl).
     - signoff/bias.toml: SIGNOFF PASS. Supply rejection from -13.7 to -17.0 dB at ss_cold (R44).
   * - R44
     - With M5's gate on the loop's integrator, nb's ripple (40 mV per volt at 26 MHz, from the gate-drain capacitance of the post-amplifier's tail and the buffer's sinks) reaches the replica's M5 alone: supply rejection -17.0 dB at ss_cold against -20.
     - major, open
     - Four attempts (doc/notes/supply-rejection-modes.md). Returning the integrator to nb met the row (-21.4 dB) but left the wake unreturned at every corner and the 600 uA pp output mean at 6.4 mV, so it was not kept. The row stands on signoff/pending with its best figure.
     - Row supply_rejection: -17.0 dB at ss_cold, -18.0 at tt, -18.6 at ss_hot, -17.5 at ff_cold.
   * - R45
     - The loop's first cut moved its held offset by 1.9 to 4.3 mV when its tail current switched, and its second cut's hold switch added 24 to 39 % to the noise.
     - major
     - Third cut: every current of the transconductor switches together behind a ramp, and 15 pF sits on M5's gate with no switch in series (doc/notes/loop-fast-mode.md).
     - Row loop_noise (at most 5 %): at most 1.07 % (ff_cold). Row loop_hold (at most 10 mV): at most 4.67 mV (ss_hot). Planted fault tests/faults/loop_sense_swapped.patch: 127 mV against 2.9 mV clean.
   * - R46
     - The wake figure of a level that never came back was the whole 500 ns window, which the 500 ns row passed.
     - major
     - trim::return_time fails for a signal still outside the band at the window's end, and system_post then prints no wake_ns, so the row fails as not measured. The frontend's power_down bench prints no wake_ns for an output still outside the band at its end.
     - tests/measure/trim.test.tcl: "a level that never comes back has no return time". In the run of R44's fourth attempt the row failed as not measured at all four corners.
   * - R47
     - The supply bench had no start states, so its operating point failed at ss_cold on the extracted macro and the row read as not measured.
     - minor
     - benches/supply.sp includes benches/afe_start.spice like ac and noise.
     - supply bench at the four corners: operating point found directly.
   * - R48
     - The model bench failed: its loop-range sweep ended at 2 mA, inside the third cut's range; at ss_cold and ff_cold the operating point with every DAC bit high did not converge once the loop's integrator held M5's gate; and its wake record, 1 us with the loop fast, was too short for the fit at ss_hot.
     - major
     - The sweep runs to 8 mA; the model's deck starts M5's gate at 0.45 V and allows 500 iterations; the wake is read with the loop slow, as after an ordinary wake, for 3 us on a 0.1 ns grid (model/model_bench.tcl).
     - model bench at the four corners: model_bandwidth 3.9 to 5.2 %, model_pair_q 0.80 to 0.81, loop_range_ua 1242 to 6829 (loop fast), wake_tau_ns 0.28 to 8.7.
   * - R49
     - The plan asks the loop to run fast for a set time after every wake; the built FSM keeps it slow through an ordinary sleep.
     - minor, deliberate
     - A change of speed moves the loop's output for about 1 us while the fast currents ramp away, which the 500 ns wake row cannot absorb, while a wake in slow mode returns within 127 to 251 ns. The loop does run fast after a wake that restarts the trim (doc/notes/fsm-power-down.md).
     - Row wake on the system bench; logic bench group 2 checks fast after each kind of wake.
   * - R50
     - Start-up at ss_cold: the loop slews M5's gate from vss after the supply ramp, and the booster's AC couplings ring for about 200 ns after in steps down, so the output still drifts when reset is released.
     - major, open
     - Four attempts (doc/notes/startup-with-the-loop.md): the integrator returned to nb, the fast currents doubled with and without wider switches, and M5 split between nb and the loop. None settled the output within 200 ns at ss_cold, and doubling the fast currents raised the trimmed offset to 4.3 mV at ss_hot. The row stands on signoff/pending; the integrator must start at M5's working gate voltage.
     - Row startup at reltol 1e-4: all 8 samples at ss_cold read the whole 300 ns window; 167 to 183 ns at ss_hot, 146 to 152 ns at tt, 106 to 112 ns at ff_cold (trim bench, extracted macro, four corners, eight samples). At 3e-4 one ss_cold sample read 209 ns.
   * - R51
     - At reltol 3e-4 the trim stopped at ff_cold sample 8 with timestep too small at 555 ns, on a clock edge in the search, in two CI runs, so offset_trimmed had 31 of its 32 values and failed.
     - major
     - The trim, trim_dc and system benches are back at the project's 1e-4. Neither a 5 ns step limit nor 20 or 50 Newton iterations a step (itl4) carried 3e-4 past 555 ns. xtrtol 7 (ngspice's trtol of 7 kept with the FSM's XSPICE devices) over the whole run gave the same codes and offsets within 1 uV but moved the start-up reading at ss_hot by up to 38 ns. The trim deck now runs start-up at trtol 1 and switches to 7 at the reset's release, after the start-up reading, which gave the same readings as trtol 1 throughout, with about 40 % fewer time points. The system bench switches the same way (same bit errors and row figures at the four corners); trim_dc keeps trtol 1, because with the switch it stopped on timestep too small (doc/notes/trim-tolerance-timestep.md).
     - The failing deck repeated with ngspice alone at 1e-4: code 37, 1.72866 mV after trim, in 119 s. The README's sign-off run has all 32 trim values.
   * - R52
     - The planted fault replica_lowpass_return is aimed at supply_rejection, which fails at ss_cold without it (R44), so signoff judges that the fault can catch nothing and fails the faults check.
     - major, open
     - The fault stays as it is, aimed at the row that its circuit change moves, and stands on signoff/pending beside supply_rejection until that row passes.
     - signoff's faults check in the README's sign-off run.
   * - R53
     - The trim_dac block's bench still instantiated bias without its pd pin, so every run of signoff/trim_dac.toml stopped on "Too few parameters for subcircuit type bias" and its fault could catch nothing. Earlier CI runs stopped at the receiver's failure before they reached it.
     - major
     - pd tied low in benches/trim_dac_block.sp, as in the other block benches.
     - `signoff run signoff/trim_dac.toml`: SIGNOFF PASS, the fault msb_unit_drain_via caught.
   * - R54
     - Fast transistors, 85 C: slow-mode mirror copied 14 % high; offset after trim 6.5 to 8.3 mV
     - major
     - Standard cascode in slow mode, changed late in the ramp (doc/notes/loop-mirror-slow-mode.md)
     - signoff/ff_hot.toml on 0ad3732: 0.08 to 1.37 mV

Margins
-------

With the whole afe macro extracted and the modes built (.ci/run of commit 10eb136), two rows are missed and stand on signoff/pending: start-up at ss_cold (R50) and supply rejection at ss_cold (R44). Of the binding rows, bandwidth has the least margin, 3.17 GHz at ss_hot against 3.0 GHz (5.8 %, 3.53 GHz before the modes, doc/notes/bandwidth-with-the-modes.md), then transimpedance at ff_cold (53.21 dBohm against 50, and against the project's budget of 53). The project rows closest to their limits are bandwidth with a 300 fF photodiode (3.06 GHz against 3.0 GHz at ss_hot), the output's mean at 600 uA pp (4.86 mV against 5 mV at ff_cold), the output common mode at ss_cold (262 mV against 250 mV) and the comparator's 0.25 mV decision at ss_hot (4.63 ns against the 5 ns high phase). The stretch row of 4 GHz is missed at ss_hot, after the attempts in doc/notes/bandwidth-four-gigahertz.md.
