// Self-checking bench of sar_fsm around the receiver model, one trim a case on a shared clock.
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
    localparam real TIMEOUT_NS  = 1000.0;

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

    if (GROUP == 0) begin : trims
        // R5 SWEEP
        // The model steps at 10 ps here and in the other sets but one. The offsets are
        // static, so only the pole pair's settling between edges depends on the step.
        for (genvar i = 0; i < SWEEP_CASES; i++) begin : sweep
            logic   finished, in_range;
            integer case_failures, samples;
            real    residual, squares;
            logic_case #(.LABEL("r5 sweep"), .OFFSET_V(-66.0e-3 + 0.1e-3 * i)) trim (
                .clk, .finished, .failures(case_failures), .residual, .in_range, .noise_squares(squares),
                .noise_samples(samples));
            always @(posedge finished) tally(SWEEP, case_failures, residual, in_range, squares, samples);
        end

        // END CODES AND BEYOND
        for (genvar i = 0; i < 4; i++) begin : ends
            logic   finished, in_range;
            integer case_failures, samples;
            real    residual, squares;
            logic_case #(.LABEL("ends"), .OFFSET_V(end_offset(i)), .KNOWN_CODE(i < 2 ? 0 : 63)) trim (
                .clk, .finished, .failures(case_failures), .residual, .in_range, .noise_squares(squares),
                .noise_samples(samples));
            always @(posedge finished) tally(ENDS, case_failures, residual, in_range, squares, samples);
        end

        // KNOWN ANSWERS AT THE MODEL'S OWN STEP
        for (genvar i = 0; i < 5; i++) begin : fine
            logic   finished, in_range;
            integer case_failures, samples;
            real    residual, squares;
            logic_case #(.LABEL("1 ps step"), .OFFSET_V(fine_offset(i)), .STEP_S(1e-12),
                         .KNOWN_CODE(fine_code(i))) trim (
                .clk, .finished, .failures(case_failures), .residual, .in_range, .noise_squares(squares),
                .noise_samples(samples));
            always @(posedge finished) tally(FINE_STEP, case_failures, residual, in_range, squares, samples);
        end

        // R6 NOISE
        // 1 mV rms at the model's output from its input noise, which the sense gate filters
        // before each decision, and separately 1 mV rms in every decision. Each comes with
        // a comparator offset of 3 sigma at the specification's limit, of either sign.
        for (genvar i = 0; i < 2 * NOISE_CASES; i++) begin : output_noise
            logic   finished, in_range;
            integer case_failures, samples;
            real    residual, squares;
            logic_case #(.LABEL("r6 output noise"), .OFFSET_V(-60e-3 + 1e-3 * (i % NOISE_CASES)),
                         .OUTPUT_NOISE_V(1e-3), .CMP_OFFSET_V((i < NOISE_CASES ? 3.0 : -3.0) * CMP_SIGMA_V),
                         .SEED(1000 + i)) trim (
                .clk, .finished, .failures(case_failures), .residual, .in_range, .noise_squares(squares),
                .noise_samples(samples));
            always @(posedge finished) tally(OUTPUT_NOISE, case_failures, residual, in_range, squares, samples);
        end

        for (genvar i = 0; i < 2 * NOISE_CASES; i++) begin : decision_noise
            logic   finished, in_range;
            integer case_failures, samples;
            real    residual, squares;
            logic_case #(.LABEL("r6 decision noise"), .OFFSET_V(-60e-3 + 1e-3 * (i % NOISE_CASES)),
                         .CMP_NOISE_V(1e-3), .CMP_OFFSET_V((i < NOISE_CASES ? 3.0 : -3.0) * CMP_SIGMA_V),
                         .SEED(2000 + i)) trim (
                .clk, .finished, .failures(case_failures), .residual, .in_range, .noise_squares(squares),
                .noise_samples(samples));
            always @(posedge finished) tally(DECISION_NOISE, case_failures, residual, in_range, squares, samples);
        end

        // PHOTOCURRENT DURING THE TRIM
        for (genvar i = 0; i < 9; i++) begin : light
            logic   finished, in_range;
            integer case_failures, samples;
            real    residual, squares;
            logic_case #(.LABEL("light"), .OFFSET_V(light_offset(i)),
                         .PHOTOCURRENT_A(light_current(i))) trim (
                .clk, .finished, .failures(case_failures), .residual, .in_range, .noise_squares(squares),
                .noise_samples(samples));
            always @(posedge finished) tally(LIGHT, case_failures, residual, in_range, squares, samples);
        end

    end else begin : resets
        // RESET IN THE SEARCH
        // Reset is asserted again 1 to 30 cycles after release: in the synchroniser, in
        // every state of both searches, at the cycle that raises done, and after it.
        for (genvar i = 0; i < RESET_CASES; i++) begin : reset
            logic   finished, in_range;
            integer case_failures, samples;
            real    residual, squares;
            logic_case #(.LABEL("reset"), .OFFSET_V(10.9e-3), .RESET_CYCLE(i + 1), .KNOWN_CODE(37)) trim (
                .clk, .finished, .failures(case_failures), .residual, .in_range, .noise_squares(squares),
                .noise_samples(samples));
            always @(posedge finished) tally(RESET, case_failures, residual, in_range, squares, samples);
        end

        // RELEASE PHASE
        // rst_n is released at any phase of clk. In RTL a release at the edge itself
        // is a race that the simulator's order settles; only a gate-level or timing
        // view shows a recovery violation, which the flow's recovery check covers.
        for (genvar i = 0; i < NEAR_EDGE_CASES + PHASE_CASES; i++) begin : release_phase
            logic   finished, in_range;
            integer case_failures, samples;
            real    residual, squares;
            logic_case #(.LABEL("release"), .OFFSET_V(10.9e-3), .KNOWN_CODE(37),
                         .RELEASE_NS(i < NEAR_EDGE_CASES ? near_edge_release(i)
                                                         : 5.25 + 0.5 * (i - NEAR_EDGE_CASES))) trim (
                .clk, .finished, .failures(case_failures), .residual, .in_range, .noise_squares(squares),
                .noise_samples(samples));
            always @(posedge finished) tally(RELEASE, case_failures, residual, in_range, squares, samples);
        end

    end

    // SUMMARY
    if (GROUP == 0) begin : settings
        initial begin
            #1;
            $display("logic_tb: model at %0.0f ohm, %0.1f GHz, Q %0.2f, unit %0.3f mV, sense tau %0.2f ns",
                     trims.sweep[0].trim.ZT_OHM, trims.sweep[0].trim.F0_HZ * 1e-9, trims.sweep[0].trim.Q,
                     trims.sweep[0].trim.UNIT_V * 1e3, trims.sweep[0].trim.SENSE_TAU_S * 1e9);
            $display("r6 output noise: %0.3f mV rms stated at the output, %0.3f mV rms at each decision, comparator offset %0.2f mV, allowance %0.3f mV",
                     trims.output_noise[0].trim.OUTPUT_NOISE_V * 1e3, trims.output_noise[0].trim.decision_noise * 1e3,
                     trims.output_noise[0].trim.CMP_OFFSET_V * 1e3, trims.output_noise[0].trim.allowance * 1e3);
            $display("r6 decision noise: %0.3f mV rms at each decision, comparator offset %0.2f mV, allowance %0.3f mV",
                     trims.decision_noise[0].trim.decision_noise * 1e3, trims.decision_noise[0].trim.CMP_OFFSET_V * 1e3,
                     trims.decision_noise[0].trim.allowance * 1e3);
        end
    end

    initial begin
        while (finished_cases < CASES && $realtime < TIMEOUT_NS)
            #10;
        if (finished_cases < CASES) begin
            $display("FAIL bench: %0d of %0d cases unfinished after %0.0f ns",
                     CASES - finished_cases, CASES, TIMEOUT_NS);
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
