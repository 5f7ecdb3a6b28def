// Self-checking bench of sar_fsm around the receiver model, its trims run one after another.
`timescale 1ns / 1ps

module logic_tb #(
    parameter integer GROUP = 0    // 0 for the trims, 1 for the reset cases, 2 for power-down
);

    // CLOCK
    logic clk = 1'b0;
    always #5 clk = ~clk;

    // SETS
    localparam integer SWEEP = 0, ENDS = 1, FINE_STEP = 2, OUTPUT_NOISE = 3, DECISION_NOISE = 4,
                       LIGHT = 5, RESET = 6, RELEASE = 7, PD_SEARCH = 8, PD_RELEASE = 9,
                       PD_RESET = 10, PD_CLOCK = 11, PD_SETTLING = 12, PD_ORDINARY = 13,
                       SET_COUNT = 14;

    localparam integer SWEEP_CASES = 1321;   // -66.0 to +66.0 mV in 0.1 mV
    localparam integer NOISE_CASES = 121;    // -60 to +60 mV in 1 mV, for each sign of offset
    localparam integer RESET_CASES = 30;
    localparam integer NEAR_EDGE_CASES = 7;  // within 0.1 ns of an edge
    localparam integer PHASE_CASES = 20;     // across the period
    localparam integer PD_SEARCH_CASES = 31; // pd from the release cycle to three cycles after done
    localparam integer CASES = GROUP == 0 ? SWEEP_CASES + 4 + 5 + 4 * NOISE_CASES + 9
                             : GROUP == 1 ? RESET_CASES + NEAR_EDGE_CASES + PHASE_CASES
                                          : PD_SEARCH_CASES + 4 + 4 + 2 + 1 + 3;

    localparam real CMP_SIGMA_V = 1.3e-3;   // the specification's limit
    localparam real TIMEOUT_NS  = 1000.0;    // a case
    localparam real POWER_TIMEOUT_NS = 3000.0;
    localparam integer DONE_EDGE = 28;       // of a trim released in cycle 0

    string  set_names [SET_COUNT];
    integer set_cases [SET_COUNT];
    integer set_failures [SET_COUNT];
    integer set_in_range [SET_COUNT];
    integer set_over_5mv [SET_COUNT];
    real    set_worst [SET_COUNT];
    real    set_squares [SET_COUNT];
    integer set_samples [SET_COUNT];
    integer finished_cases = 0;
    integer failures = 0;

    task automatic tally(input integer set, input integer case_failures, input real residual,
                         input logic in_range, input real squares, input integer samples);
        real magnitude;
        magnitude = residual < 0.0 ? -residual : residual;
        finished_cases++;
        failures           += case_failures;
        set_cases[set]     += 1;
        set_failures[set]  += case_failures;
        set_squares[set]   += squares;
        set_samples[set]   += samples;
        if (in_range) begin
            set_in_range[set] += 1;
            if (magnitude > 5e-3)
                set_over_5mv[set]++;
            if (magnitude > set_worst[set])
                set_worst[set] = magnitude;
        end
    endtask

    initial begin
        set_names = '{"r5 sweep", "ends", "1 ps step", "r6 output noise", "r6 decision noise",
                      "light", "reset", "release", "pd in the search", "pd at release", "pd with reset",
                      "clock stopped in pd", "wake settling", "ordinary wake"};
        for (int set = 0; set < SET_COUNT; set++) begin
            set_cases[set]    = 0;
            set_failures[set] = 0;
            set_in_range[set] = 0;
            set_over_5mv[set] = 0;
            set_worst[set]    = 0.0;
            set_squares[set]  = 0.0;
            set_samples[set]  = 0;
        end
    end

    // CASE SETTINGS
    function automatic real end_offset(input integer i);
        case (i)
            0:       return -200e-3;
            1:       return -100e-3;
            2:       return 100e-3;
            default: return 200e-3;
        endcase
    endfunction

    function automatic real fine_offset(input integer i);
        case (i)
            0:       return 10.9e-3;
            1:       return -10.9e-3;
            2:       return 0.0;
            3:       return 66e-3;
            default: return -66e-3;
        endcase
    endfunction

    function automatic integer fine_code(input integer i);
        case (i)
            0:       return 37;
            1:       return 26;
            2:       return 31;
            3:       return 63;
            default: return 0;
        endcase
    endfunction

    // Releases about the edge at 15 ns, then every 0.5 ns across a period
    function automatic real near_edge_release(input integer i);
        case (i)
            0:       return 14.9;
            1:       return 14.95;
            2:       return 14.99;
            3:       return 15.0;
            4:       return 15.01;
            5:       return 15.05;
            default: return 15.1;
        endcase
    endfunction

    function automatic real light_offset(input integer i);
        case (i % 3)
            0:       return -20e-3;
            1:       return 0.0;
            default: return 10.9e-3;
        endcase
    endfunction

    function automatic real light_current(input integer i);
        case (i / 3)
            0:       return 10e-6;
            1:       return 20e-6;
            default: return 50e-6;
        endcase
    endfunction

    // CASES
    logic_case #(.STEP_S(10e-12)) trim (.clk);
    logic_case #(.STEP_S(1e-12))  fine (.clk);
    power_case #(.STEP_S(10e-12)) power (.clk);

    // Settings of the next case
    string  label;
    real    offset_v, photocurrent_a, output_noise_v, cmp_offset_v, cmp_noise_v, release_ns;
    integer seed, reset_cycle, known_code;

    task automatic defaults(input string name);
        label          = name;
        offset_v       = 0.0;
        photocurrent_a = 0.0;
        output_noise_v = 0.0;
        cmp_offset_v   = 0.0;
        cmp_noise_v    = 0.0;
        seed           = 1;
        reset_cycle    = 0;
        release_ns     = 12.0;
        known_code     = -1;
    endtask

    // Each case starts on a falling edge of clk. One that runs past the time-out
    // still finishes, and counts as a failure.
    task automatic run_case(input integer set);
        realtime start;
        if (clk !== 1'b0 || $realtime != 10.0 * $floor($realtime / 10.0))
            @(negedge clk);
        start = $realtime;
        trim.run(label, offset_v, photocurrent_a, output_noise_v, cmp_offset_v, cmp_noise_v, seed,
                 reset_cycle, release_ns, known_code);
        check_time(start, label, offset_v);
        tally(set, trim.failures, trim.residual, trim.in_range, trim.noise_squares, trim.noise_samples);
    endtask

    // pd_rise and pd_fall are cycles after the release, and pd is seen by the state two
    // edges later, so hold_from is pd_rise + 2 unless a reset comes after it.
    task automatic run_power(input integer set, input string name, input integer pd_rise,
                             input integer pd_fall, input integer reset_from, input integer reset_to,
                             input integer stop_cycle, input real stop_ns, input integer hold_from);
        realtime start;
        logic    ordinary;
        string   full_name;
        if (clk !== 1'b0 || $realtime != 10.0 * $floor($realtime / 10.0))
            @(negedge clk);
        start     = $realtime;
        ordinary  = reset_from < 0 && hold_from >= DONE_EDGE;
        full_name = $sformatf("%s pd cycles %0d to %0d", name, pd_rise, pd_fall);
        if (reset_from >= 0)
            full_name = {full_name, $sformatf(" reset cycles %0d to %0d", reset_from, reset_to)};
        if (stop_cycle >= 0)
            full_name = {full_name, $sformatf(" clock stopped %0.0f ns in cycle %0d", stop_ns, stop_cycle)};
        power.run(full_name, pd_rise, pd_fall, reset_from, reset_to, stop_cycle, stop_ns, hold_from,
                  ordinary);
        if ($realtime - start > POWER_TIMEOUT_NS) begin
            $display("FAIL bench: %s took %0.0f ns", full_name, $realtime - start);
            failures++;
        end
        tally(set, power.failures, 0.0, 1'b0, 0.0, 0);
    endtask

    task automatic check_time(input realtime start, input string name, input real offset);
        if ($realtime - start > TIMEOUT_NS) begin
            $display("FAIL bench: %s case offset %0.1f mV took %0.0f ns", name, offset * 1e3,
                     $realtime - start);
            failures++;
        end
    endtask

    // KNOWN ANSWERS AT THE MODEL'S OWN STEP
    // These run on a model of their own alongside the other cases.
    logic fine_finished = 1'b0;

    initial begin
        realtime start;
        if (GROUP == 0)
            for (int i = 0; i < 5; i++) begin
                start = $realtime;
                fine.run("1 ps step", fine_offset(i), 0.0, 0.0, 0.0, 0.0, 1, 0, 12.0, fine_code(i));
                check_time(start, "1 ps step", fine_offset(i));
                tally(FINE_STEP, fine.failures, fine.residual, fine.in_range, fine.noise_squares,
                      fine.noise_samples);
            end
        fine_finished = 1'b1;
    end

    initial begin
        if (GROUP == 0) begin
            $display("logic_tb: model at %0.0f ohm, %0.1f GHz, Q %0.2f, unit %0.3f mV, sense tau %0.2f ns",
                     trim.ZT_OHM, trim.F0_HZ * 1e-9, trim.Q, trim.UNIT_V * 1e3, trim.SENSE_TAU_S * 1e9);

            // R5 SWEEP
            // The model steps at 10 ps here and in the other sets but one. The offsets are
            // static, so only the pole pair's settling between edges depends on the step.
            for (int i = 0; i < SWEEP_CASES; i++) begin
                defaults("r5 sweep");
                offset_v = -66.0e-3 + 0.1e-3 * i;
                run_case(SWEEP);
            end

            // END CODES AND BEYOND
            for (int i = 0; i < 4; i++) begin
                defaults("ends");
                offset_v   = end_offset(i);
                known_code = i < 2 ? 0 : 63;
                run_case(ENDS);
            end

            // R6 NOISE
            // 1 mV rms at the model's output from its input noise, which the sense gate filters
            // before each decision, and separately 1 mV rms in every decision. Each comes with
            // a comparator offset of 3 sigma at the specification's limit, of either sign.
            for (int i = 0; i < 2 * NOISE_CASES; i++) begin
                defaults("r6 output noise");
                offset_v       = -60e-3 + 1e-3 * (i % NOISE_CASES);
                output_noise_v = 1e-3;
                cmp_offset_v   = (i < NOISE_CASES ? 3.0 : -3.0) * CMP_SIGMA_V;
                seed           = 1000 + i;
                run_case(OUTPUT_NOISE);
                if (i == 0)
                    $display("r6 output noise: %0.3f mV rms stated at the output, %0.3f mV rms at each decision, comparator offset %0.2f mV, allowance %0.3f mV",
                             output_noise_v * 1e3, trim.decision_noise * 1e3, cmp_offset_v * 1e3,
                             trim.allowance * 1e3);
            end

            for (int i = 0; i < 2 * NOISE_CASES; i++) begin
                defaults("r6 decision noise");
                offset_v     = -60e-3 + 1e-3 * (i % NOISE_CASES);
                cmp_noise_v  = 1e-3;
                cmp_offset_v = (i < NOISE_CASES ? 3.0 : -3.0) * CMP_SIGMA_V;
                seed         = 2000 + i;
                run_case(DECISION_NOISE);
                if (i == 0)
                    $display("r6 decision noise: %0.3f mV rms at each decision, comparator offset %0.2f mV, allowance %0.3f mV",
                             trim.decision_noise * 1e3, cmp_offset_v * 1e3, trim.allowance * 1e3);
            end

            // PHOTOCURRENT DURING THE TRIM
            for (int i = 0; i < 9; i++) begin
                defaults("light");
                offset_v       = light_offset(i);
                photocurrent_a = light_current(i);
                run_case(LIGHT);
            end

        end else if (GROUP == 1) begin
            // RESET IN THE SEARCH
            // Reset is asserted again 1 to 30 cycles after release: in the synchroniser, in
            // every state of both searches, at the cycle that raises done, and after it.
            for (int i = 0; i < RESET_CASES; i++) begin
                defaults("reset");
                offset_v    = 10.9e-3;
                reset_cycle = i + 1;
                known_code  = 37;
                run_case(RESET);
            end

            // RELEASE PHASE
            // rst_n is released at any phase of clk. In RTL a release at the edge itself
            // is a race that the simulator's order settles; only a gate-level or timing
            // view shows a recovery violation, which the flow's recovery check covers.
            for (int i = 0; i < NEAR_EDGE_CASES + PHASE_CASES; i++) begin
                defaults("release");
                offset_v   = 10.9e-3;
                known_code = 37;
                release_ns = i < NEAR_EDGE_CASES ? near_edge_release(i) : 5.25 + 0.5 * (i - NEAR_EDGE_CASES);
                run_case(RELEASE);
            end

        end else begin
            // PD IN EVERY STATE
            // pd for six cycles, from the release cycle (within the reset synchroniser),
            // through START, TRIAL and DECIDE of both searches and the edge that raises
            // done, into HOLD
            for (int i = 0; i < PD_SEARCH_CASES; i++)
                run_power(PD_SEARCH, "pd in the search", i, i + 6, -1, -1, -1, 0.0, i + 2);

            // RESET RELEASED IN POWER-DOWN
            run_power(PD_RELEASE, "pd at release", -1, 1, -1, -1, -1, 0.0, 2);
            run_power(PD_RELEASE, "pd at release", -1, 3, -1, -1, -1, 0.0, 2);
            run_power(PD_RELEASE, "pd at release", -1, 10, -1, -1, -1, 0.0, 2);
            run_power(PD_RELEASE, "pd at release", -1, 40, -1, -1, -1, 0.0, 2);

            // PD AND RESET TOGETHER
            // Asserted together in the search and after done, a reset within power-down,
            // and pd falling one cycle after the release
            run_power(PD_RESET, "pd with reset", 10, 20, 10, 14, -1, 0.0, 16);
            run_power(PD_RESET, "pd with reset", 40, 50, 40, 44, -1, 0.0, 46);
            run_power(PD_RESET, "pd with reset", 10, 25, 15, 18, -1, 0.0, 20);
            run_power(PD_RESET, "pd with reset", 10, 15, 10, 14, -1, 0.0, 16);

            // CLOCK STOPPED IN POWER-DOWN
            // pd falls while the clock is stopped, in the search and after done
            run_power(PD_CLOCK, "clock stopped in pd", 10, 14, -1, -1, 14, 300.0, 12);
            run_power(PD_CLOCK, "clock stopped in pd", 35, 39, -1, -1, 39, 300.0, 37);

            // WAKE SETTLING
            // A long pd in the search. The model's output leaves its idle level with a
            // 100 ns time constant, so a trim started early would keep a wrong code.
            run_power(PD_SETTLING, "wake settling", 10, 60, -1, -1, -1, 0.0, 12);

            // ORDINARY WAKE
            // A one-cycle pd, a pd in the fast window after done, and a long one
            run_power(PD_ORDINARY, "ordinary wake", 40, 41, -1, -1, -1, 0.0, 42);
            run_power(PD_ORDINARY, "ordinary wake", 28, 34, -1, -1, -1, 0.0, 30);
            run_power(PD_ORDINARY, "ordinary wake", 40, 140, -1, -1, -1, 0.0, 42);
        end

        // SUMMARY
        wait (fine_finished);
        if (finished_cases != CASES) begin
            $display("FAIL bench: %0d of %0d cases finished", finished_cases, CASES);
            failures++;
        end

        for (int set = 0; set < SET_COUNT; set++)
            if (set_cases[set] > 0 && set >= PD_SEARCH)
                $display("%s: %0d cases, %0d failed checks", set_names[set], set_cases[set],
                         set_failures[set]);
            else if (set_cases[set] > 0)
                $display("%s: %0d cases, %0d failed checks; %0d in the DAC's range, worst residual %0.3f mV, %0d above 5 mV; output noise %0.3f mV rms measured",
                         set_names[set], set_cases[set], set_failures[set], set_in_range[set],
                         set_worst[set] * 1e3, set_over_5mv[set], set_samples[set] > 0 ? $sqrt(set_squares[set] / set_samples[set]) * 1e3 : 0.0);
        $display("logic_tb group %0d: %0d cases, %0d failed checks", GROUP, CASES, failures);
        $finish;
    end

endmodule
