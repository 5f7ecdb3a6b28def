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
     - M4 is an rppd of 425 ohm. The sizing from L = (Cgs1/gm1)(R_B - 1/gm1) is written beside M2 and M4 in cells/fwdcg.spice. The booster bench gives Q of 0.71 to 0.72 over the four corners on the schematic, below the target of 1 (doc/notes/booster-q-below-target.md).
     - booster bench prints booster_q, booster_f0_ghz and booster_gain at every corner. The ac bench's peaking_db row holds the loop's stability at every corner.
   * - R2
     - The CG drain pole is co-dominant at 1.4 to 4.4 GHz, so bandwidth falls to 2.2 to 2.9 GHz at ss_hot.
     - blocker
     - Post-amplifier near gm/ID 9.7 with gain near 1.8, R_D of 347 ohm, every pole derived from device capacitance. The Miller load of the pair puts out1 near 4 GHz rather than the planned 6.5 GHz, which costs the 4.2 GHz target but keeps the 3.0 GHz limit.
     - ac bench prints the out1 and post-amplifier output poles, and gm/ID, Cgg and Cgd of M1 and the pair, at every corner. Row bandwidth.
   * - R3
     - The replica's noise equals the signal stage's, which gives 1.58 uA at ss_hot against 1.5 uA.
     - blocker
     - The replica's output is low-passed by 2.5 kohm and 2 pF before the post-amplifier (doc/notes/replica-filter-feedthrough.md gives why not 5 kohm and 1 pF).
     - noise bench prints each device's share and the totals signal_stage_ua, replica_ua and rest_ua at every corner. Row noise.
   * - R4
     - Two stacked V_GS leave M4 30 to 60 mV at ss_cold, so the booster collapses.
     - major
     - The booster is AC coupled through 1 pF at M2's gate, with gb through 20 kohm. doc/notes/level-plan-ss-cold.md has every margin.
     - levels bench, a transient from the supply ramp read at 300 ns, prints the margin above saturation of M1, M2, M5, the follower sinks and the post-amplifier tail, and the drop on M4.
   * - R5
     - The SAR truncates, so the residual is one-sided and reaches 5.2 mV at ss_hot.
     - major
     - A half-weight DAC unit sits on the raising side during the search and moves across at done, so the kept code rounds. Comparator PMOS pair of 64 um by 0.5 um (32 um2 each).
     - trim_dc bench: 20 uA of DC photocurrent, kept code compared with the rounding rule (code_error). The sweeps in 0.1 mV steps need the model and are on the pending list.
   * - R6
     - Each trim decision samples the full-bandwidth output noise, comparable to half a step.
     - major
     - A 0.5 pF cap_cmim behind each sense gate limits the comparator's input to about 300 MHz.
     - sense_noise bench: .noise at the comparator's inputs with the gates closed (an estimate, since the transient is noiseless). The logic bench run with added noise waits for the model.
   * - R7
     - The DAC unit ignored the follower's gain and the pair's ro, so step and range fall short.
     - major
     - The unit is sized for 1.025 mV at the output from R_L, the pair's ro and the followers' gain of 0.85, which needs about 6.1 uA rather than 7.1 uA. It is copied from a local diode of nine units (doc/notes/dac-unit-on-nb.md).
     - dac bench prints step_mv, range_mv and follower_gain at tt.
   * - R8
     - The FSM had no strobe or sense output.
     - minor
     - sar_fsm drives code, half, sense, strobe_en and done, and the strobe is clk through sg13g2_lgcp_1.
     - system and trim benches run the FSM through d_cosim. The count of strobes in the logic bench waits for that bench.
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
