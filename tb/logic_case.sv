// Start-up trims of sar_fsm against the receiver model, one at a time, each with its own reset and checks.
`timescale 1ns / 1ps

module logic_case #(
    parameter real STEP_S = 10e-12   // the model's step
) (
    input logic clk
);

    // MODEL SETTINGS
    localparam real PI           = 3.14159265358979;
    localparam real ZT_OHM       = 450.0;
    localparam real F0_HZ        = 5.0e9;
    localparam real Q            = 0.7;
    localparam real UNIT_V       = 1.025e-3;
    localparam real SENSE_TAU_S  = 0.5e-9;
    localparam real RELEASE_NS   = 12.0;     // usual release of rst_n; clk rises at 5 ns + n * 10 ns

    // Residual read as the mean of out over this window after done
    localparam integer WINDOW_SAMPLES = 200;
    localparam real    SAMPLE_NS      = 0.1;

    // CHECKS
    localparam integer CODE = 0, KNOWN = 1, SWAP = 2, DONE_ONCE = 3, DONE_AFTER = 4,
                       DONE_STAYS = 5, SENSE_SEARCH = 6, SENSE_AFTER = 7, STROBES = 8,
                       STROBES_AFTER = 9, HELD = 10, RESET_VALUES = 11, STROBE_IN_RESET = 12,
                       RESIDUAL = 13, RELEASE = 14, FAST = 15, CHECK_COUNT = 16;

    function automatic string check_name(input integer check);
        case (check)
            CODE:            return "kept setting against the null";
            KNOWN:           return "kept code against its known answer";
            SWAP:            return "straight search, then crossed";
            DONE_ONCE:       return "done rises once";
            DONE_AFTER:      return "done after the twelfth decision";
            DONE_STAYS:      return "done stays high";
            SENSE_SEARCH:    return "sense high through the search";
            SENSE_AFTER:     return "sense low after done";
            STROBES:         return "twelve strobes a trim";
            STROBES_AFTER:   return "no strobe after done";
            HELD:            return "code held after done";
            RESET_VALUES:    return "outputs at their reset values";
            STROBE_IN_RESET: return "no strobe in reset";
            RESIDUAL:        return "residual within half a step and the noise allowance";
            RELEASE:         return "every output leaves reset on the third edge after release";
            FAST:            return "fast high through the trim and eight cycles after done";
            default:         return "unknown check";
        endcase
    endfunction

    // SEARCH RULE
    // The straight search stops where outp - outn equals minus the comparator's
    // offset and the crossed one where it equals plus it, each truncating to a code.
    // Their sum plus one, in half units, lies within one half unit of the null
    // whatever the comparator's offset, while neither search reaches an end code.
    function automatic real null_setting(input real offset_v);
        return 63.5 + offset_v / UNIT_V;
    endfunction

    function automatic integer clamp_setting(input real setting);
        if (setting < 1.0)
            return 1;
        if (setting > 127.0)
            return 127;
        return $rtoi(setting);
    endfunction

    function automatic real position(input real offset_v);
        return (offset_v / UNIT_V + 62.5) / 2.0;
    endfunction

    function automatic logic inside_range(input real offset_v);
        real nearest;
        nearest = $floor(position(offset_v) + 0.5);
        return nearest >= 0.0 && nearest <= 63.0;
    endfunction

    // Input noise at the comparator: the pole pair, then the sense gate's first-order
    // low-pass, integrated on a log scale from 1 kHz to 10 THz
    function automatic real sense_noise_rms(input real density);
        integer i;
        real low, high, frequency, x, pair, gate, weight, total;
        low   = $ln(1e3);
        high  = $ln(1e13);
        total = 0.0;
        for (i = 0; i <= 4000; i++) begin
            frequency = $exp(low + (high - low) * i / 4000.0);
            x         = frequency / F0_HZ;
            pair      = 1.0 / ((1.0 - x * x) ** 2 + (x / Q) ** 2);
            gate      = 1.0 / (1.0 + (2.0 * PI * frequency * SENSE_TAU_S) ** 2);
            weight    = (i == 0 || i == 4000) ? 0.5 : 1.0;
            total    += weight * pair * gate * frequency;
        end
        return ZT_OHM * density * $sqrt(total * (high - low) / 4000.0);
    endfunction

    // DEVICES
    logic       rst_n;
    logic [5:0] code;
    logic       half, sense, swap, strobe_en, done, fast, strobe, decision;
    real        out;
    real        photocurrent;

    sar_fsm fsm (
        .clk, .rst_n, .decision, .pd(1'b0), .code, .half, .sense, .swap, .strobe_en, .done, .fast
    );

    strobe_gate gate (.clk, .enable(strobe_en), .strobe);

    ponrxtia_model #(
        .ZT_OHM(ZT_OHM), .F0_HZ(F0_HZ), .Q(Q), .DAC_UNIT_V(UNIT_V), .SENSE_TAU_S(SENSE_TAU_S),
        .STEP_S(STEP_S)
    ) model (
        .photocurrent, .code, .half, .sense, .swap, .strobe, .pd(1'b0), .fast, .out, .decision
    );

    // RESULTS OF THE LAST CASE
    integer     failures;
    real        residual;          // outp - outn after the trim, V
    logic       in_range;          // offset within the DAC's reach
    real        noise_squares;     // of out about its mean after the trim, V^2
    integer     noise_samples;

    // STATE OF THE CASE
    string      name;
    realtime    start_time;
    real        noise_density;     // input-referred, A/rtHz
    real        sense_noise;       // at each decision, from noise_density
    real        sense_noise_density = -1.0;
    real        offset;            // outp - outn with the DAC balanced, light included
    real        decision_noise;    // rms at each decision
    real        allowance;         // on the offset, from the comparator's noise
    real        reach;             // on the offset, the comparator's offset and noise
    real        residual_margin;   // for the noise left in the window's mean
    logic       watching;
    logic       holding;
    integer     strobes, strobes_after_done, strobes_at_done, done_rises;
    integer     cycles_after_done;
    integer     release_edges;     // clk edges after the release of rst_n
    logic       started;           // the FSM has left reset
    logic       release_on_edge;   // released exactly at an edge, where RTL order decides
    realtime    release_time;
    realtime    last_strobe_time, done_time;
    logic [5:0] kept_code;
    logic       kept_half;
    logic [CHECK_COUNT-1:0] reported;

    // One line and one count for each failed check of the case
    task automatic fail(input integer check, input string detail);
        if (!reported[check]) begin
            reported[check] = 1'b1;
            failures++;
            $display("FAIL %s: %s (%s)", name, check_name(check), detail);
        end
    endtask

    task automatic check_reset_values(input string moment);
        if (code !== 6'd0 || half !== 1'b0 || sense !== 1'b0 || swap !== 1'b0 || strobe_en !== 1'b0
            || done !== 1'b0 || fast !== 1'b1)
            fail(RESET_VALUES, $sformatf("%s: code %b, half %b, sense %b, swap %b, strobe_en %b, done %b, fast %b",
                                         moment, code, half, sense, swap, strobe_en, done, fast));
    endtask

    task automatic clear_counts();
        strobes            = 0;
        strobes_after_done = 0;
        strobes_at_done    = 0;
        done_rises         = 0;
        cycles_after_done  = 0;
        release_edges      = 0;
        started            = 1'b0;
        holding            = 1'b0;
    endtask

    task automatic release_reset();
        real cycles;
        rst_n           = 1'b1;
        release_time    = $realtime;
        cycles          = (release_time - start_time - 5.0) / 10.0;
        release_on_edge = cycles == $floor(cycles);
    endtask

    // The model stands still until the first case.
    initial
        model.halt();

    // MONITORS
    always @(posedge strobe)
        if (watching) begin
            if (!rst_n)
                fail(STROBE_IN_RESET, $sformatf("at %0.1f ns", $realtime));
            else if (done === 1'b1)
                strobes_after_done++;
            else begin
                strobes++;
                if (strobes == 12)
                    last_strobe_time = $realtime;
                if (sense !== 1'b1)
                    fail(SENSE_SEARCH, $sformatf("sense %b at strobe %0d", sense, strobes));
                if (swap !== (strobes > 6))
                    fail(SWAP, $sformatf("swap %b at strobe %0d", swap, strobes));
            end
        end

    always @(posedge done)
        if (watching && rst_n) begin
            done_rises++;
            strobes_at_done = strobes;
            done_time       = $realtime;
        end

    always @(negedge done)
        if (watching && rst_n)
            fail(DONE_STAYS, $sformatf("fell at %0.1f ns", $realtime));

    // The synchroniser takes the release on the first edge after it and passes it to
    // the state on the second, so START's outputs all change on the third. An edge at
    // the very time of the release may count as the first.
    always @(posedge clk)
        if (watching && rst_n && !started) begin
            if ($realtime > release_time)
                release_edges++;
            #0.1;
            if (code !== 6'd0 || half !== 1'b0 || sense !== 1'b0 || swap !== 1'b0 || strobe_en !== 1'b0
                || done !== 1'b0) begin
                started = 1'b1;
                if (code !== 6'b100000 || half !== 1'b0 || sense !== 1'b1 || swap !== 1'b0
                    || strobe_en !== 1'b1 || done !== 1'b0)
                    fail(RELEASE, $sformatf("at %0.2f ns: code %b, half %b, sense %b, swap %b, strobe_en %b, done %b",
                                            $realtime, code, half, sense, swap, strobe_en, done));
                if (release_edges != 3 && !(release_on_edge && release_edges == 2))
                    fail(RELEASE, $sformatf("left reset on edge %0d after the release at %0.2f ns",
                                            release_edges, release_time));
            end
        end

    // Outputs are read at the falling edge, half a cycle clear of the FSM's updates
    always @(negedge clk)
        if (watching && rst_n) begin
            if (done === 1'b1)
                cycles_after_done++;
            if (fast !== (cycles_after_done <= 8))
                fail(FAST, $sformatf("fast %b at %0.1f ns, %0d cycles after done", fast, $realtime,
                                     cycles_after_done));
            if (done !== 1'b1) begin
                if (started && sense !== 1'b1)
                    fail(SENSE_SEARCH, $sformatf("sense %b at %0.1f ns", sense, $realtime));
            end else begin
                if (!holding) begin
                    holding   = 1'b1;
                    kept_code = code;
                    kept_half = half;
                end else if (code !== kept_code || half !== kept_half)
                    fail(HELD, $sformatf("code %0d half %b became code %0d half %b",
                                         kept_code, kept_half, code, half));
                if (sense !== 1'b0)
                    fail(SENSE_AFTER, $sformatf("sense %b at %0.1f ns", sense, $realtime));
                if (swap !== 1'b0)
                    fail(SWAP, $sformatf("swap %b after done at %0.1f ns", swap, $realtime));
                if (strobe_en !== 1'b0)
                    fail(STROBES_AFTER, $sformatf("strobe_en %b at %0.1f ns", strobe_en, $realtime));
            end
        end

    // RUN
    integer cycles, i, lowest, highest, setting;
    real    sum, squares, mean;

    // The bench calls run on a falling edge of clk, so the clock's phase is the same
    // in every case.
    task run(input string label, input real offset_v, input real photocurrent_a,
             input real output_noise_v, input real cmp_offset_v, input real cmp_noise_v,
             input integer seed, input integer reset_cycle, input real release_ns,
             input integer known_code);
        start_time = $realtime;
        name = $sformatf("%s offset %0.1f mV", label, offset_v * 1e3);
        if (photocurrent_a != 0.0)
            name = {name, $sformatf(" light %0.0f uA", photocurrent_a * 1e6)};
        if (cmp_offset_v != 0.0)
            name = {name, $sformatf(" comparator offset %0.1f mV", cmp_offset_v * 1e3)};
        if (output_noise_v != 0.0 || cmp_noise_v != 0.0)
            name = {name, $sformatf(" seed %0d", seed)};
        if (reset_cycle > 0)
            name = {name, $sformatf(" reset at cycle %0d", reset_cycle)};
        if (release_ns != RELEASE_NS)
            name = {name, $sformatf(" released at %0.2f ns", release_ns)};

        // The pole pair's noise bandwidth is pi f0 Q / 2, which gives the input density
        // for the stated rms at the output.
        noise_density = output_noise_v / (ZT_OHM * $sqrt(PI * F0_HZ * Q / 2.0));
        if (noise_density != sense_noise_density) begin
            sense_noise         = sense_noise_rms(noise_density);
            sense_noise_density = noise_density;
        end

        offset          = offset_v + ZT_OHM * photocurrent_a;
        in_range        = inside_range(offset);
        decision_noise  = $sqrt(sense_noise ** 2 + cmp_noise_v ** 2);

        // A decision can only go wrong within the comparator's noise of its threshold,
        // so the kept setting may lie this much further from the null. It is zero
        // without noise. The comparator's offset cancels, but it shifts each search,
        // so the window holds only where neither search meets an end code.
        allowance       = 5.0 * decision_noise;
        reach           = (cmp_offset_v < 0.0 ? -cmp_offset_v : cmp_offset_v) + allowance;
        // The window's mean keeps 1 / (pi f0 Q T) of the output noise's variance, and
        // 5 sigma of what is left is allowed on the residual.
        residual_margin = 5.0 * output_noise_v
                          / $sqrt(PI * F0_HZ * Q * WINDOW_SAMPLES * SAMPLE_NS * 1e-9);

        photocurrent  = photocurrent_a;
        failures      = 0;
        reported      = '0;
        watching      = 1'b0;
        residual      = 0.0;
        noise_squares = 0.0;
        noise_samples = 0;
        clear_counts();
        #0 model.restart(offset_v, noise_density, cmp_offset_v, cmp_noise_v, seed);
        rst_n = 1'b0;

        // Release between edges, then an optional second reset in the search
        #(release_ns) release_reset();
        watching = 1'b1;
        if (reset_cycle > 0) begin
            repeat (reset_cycle) @(posedge clk);
            #2 rst_n = 1'b0;
            #0.1 check_reset_values("as reset is asserted");
            repeat (2) @(posedge clk);
            #0.1 check_reset_values("two cycles into reset");
            @(negedge clk);
            #2 clear_counts();
            release_reset();
        end

        cycles = 0;
        while (done !== 1'b1 && cycles < 40) begin
            @(negedge clk);
            cycles++;
        end

        // RESIDUAL
        if (done === 1'b1) begin
            @(posedge clk);
            sum     = 0.0;
            squares = 0.0;
            for (i = 0; i < WINDOW_SAMPLES; i++) begin
                #(SAMPLE_NS);
                sum     += out;
                squares += out * out;
            end
            mean          = sum / WINDOW_SAMPLES;
            residual      = mean;
            noise_squares = squares - WINDOW_SAMPLES * mean * mean;
            if (noise_squares < 0.0)
                noise_squares = 0.0;
            noise_samples = WINDOW_SAMPLES;
            repeat (2) @(negedge clk);
        end

        // VERDICT
        if (done_rises == 0)
            fail(DONE_ONCE, "never rose within 40 cycles");
        else if (done_rises > 1)
            fail(DONE_ONCE, $sformatf("rose %0d times", done_rises));
        if (strobes != 12)
            fail(STROBES, $sformatf("%0d strobes before done", strobes));
        if (done_rises > 0 && (strobes_at_done != 12 || done_time - last_strobe_time < 9.9))
            fail(DONE_AFTER, $sformatf("done at %0.1f ns after %0d strobes, the twelfth at %0.1f ns",
                                       done_time, strobes_at_done, last_strobe_time));
        if (strobes_after_done != 0)
            fail(STROBES_AFTER, $sformatf("%0d strobes", strobes_after_done));

        // Settings k = 2 code + half in (null - 1, null + 1], widened by the allowance,
        // or by the comparator's offset too where a search may meet an end code
        if (inside_range(offset - reach) && inside_range(offset + reach)) begin
            lowest  = clamp_setting($floor(null_setting(offset - allowance) - 1.0) + 1.0);
            highest = clamp_setting($floor(null_setting(offset + allowance) + 1.0));
        end else begin
            lowest  = clamp_setting($floor(null_setting(offset - reach) - 1.0) + 1.0);
            highest = clamp_setting($floor(null_setting(offset + reach) + 1.0));
        end
        setting = 2 * code + half;
        if ($isunknown(code) || $isunknown(half) || setting < lowest || setting > highest)
            fail(CODE, $sformatf("code %0d half %b, settings %0d to %0d for %0.4f mV within %0.3f mV",
                                 code, half, lowest, highest, offset * 1e3, allowance * 1e3));
        if (known_code >= 0 && code !== known_code)
            fail(KNOWN, $sformatf("code %0d, known %0d", code, known_code));
        if (noise_samples > 0 && inside_range(offset - reach) && inside_range(offset + reach)
            && (residual < 0.0 ? -residual : residual) > UNIT_V + allowance + residual_margin)
            fail(RESIDUAL, $sformatf("%0.3f mV against %0.3f mV", residual * 1e3,
                                     (UNIT_V + allowance + residual_margin) * 1e3));

        watching = 1'b0;
        model.halt();
    endtask

endmodule
