// Self-checking bench of sar_fsm around the receiver model, its trims run one after another.
`timescale 1ns / 1ps

module logic_tb #(
    parameter integer GROUP = 0    // 0 for the trims, 1 for the reset cases, which run longer
);

    // CLOCK
    logic clk = 1'b0;
    always #5 clk = ~clk;

    // SETS
    localparam integer SWEEP = 0, ENDS = 1, FINE_STEP = 2, OUTPUT_NOISE = 3, DECISION_NOISE = 4,
                       LIGHT = 5, RESET = 6, RELEASE = 7, SET_COUNT = 8;

    localparam integer SWEEP_CASES = 1321;   // -66.0 to +66.0 mV in 0.1 mV
    localparam integer NOISE_CASES = 121;    // -60 to +60 mV in 1 mV, for each sign of offset
    localparam integer RESET_CASES = 30;
    localparam integer NEAR_EDGE_CASES = 7;  // within 0.1 ns of an edge
    localparam integer PHASE_CASES = 20;     // across the period
    localparam integer CASES = GROUP == 0 ? SWEEP_CASES + 4 + 5 + 4 * NOISE_CASES + 9
                                          : RESET_CASES + NEAR_EDGE_CASES + PHASE_CASES;

    localparam real CMP_SIGMA_V = 1.3e-3;   // the specification's limit
    localparam real TIMEOUT_NS  = 1000.0;    // a case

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
                      "light", "reset", "release"};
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

        end else begin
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
        end

        // SUMMARY
        wait (fine_finished);
        if (finished_cases != CASES) begin
            $display("FAIL bench: %0d of %0d cases finished", finished_cases, CASES);
            failures++;
        end

        for (int set = 0; set < SET_COUNT; set++)
            if (set_cases[set] > 0)
                $display("%s: %0d cases, %0d failed checks; %0d in the DAC's range, worst residual %0.3f mV, %0d above 5 mV; output noise %0.3f mV rms measured",
                         set_names[set], set_cases[set], set_failures[set], set_in_range[set],
                         set_worst[set] * 1e3, set_over_5mv[set], set_samples[set] > 0 ? $sqrt(set_squares[set] / set_samples[set]) * 1e3 : 0.0);
        $display("logic_tb group %0d: %0d cases, %0d failed checks", GROUP, CASES, failures);
        $finish;
    end

endmodule
