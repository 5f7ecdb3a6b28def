// Drives the receiver model with a tone or a PRBS7 photocurrent and writes outp - outn to a table.
`timescale 1ps / 1fs

module ponrxtia_model_tb #(
    parameter real    ZT_OHM       = 450.0,
    parameter real    F0_HZ        = 5.0e9,
    parameter real    Q            = 0.7,
    parameter real    NOISE_A_RTHZ = 0.0,
    parameter real    OFFSET_V     = 0.0,
    parameter real    DAC_UNIT_V   = 1.025e-3,
    parameter real    CMP_OFFSET_V = 0.0,
    parameter real    CMP_NOISE_V  = 0.0,
    parameter real    SENSE_TAU_S  = 0.5e-9,
    parameter real    PD_OUT_V     = 0.0,
    parameter real    WAKE_TAU_S   = 100e-9,
    parameter real    LOOP_SLOW_HZ = 300e3,
    parameter real    LOOP_FAST_HZ = 15e6,
    parameter real    LOOP_RANGE_A = 0.0,
    parameter real    LOOP_START_A = 0.0,
    parameter real    STEP_S       = 1e-12,
    parameter integer SEED         = 1
);

    localparam real PI = 3.14159265358979;
    localparam integer MAX_BITS = 4096;

    real        photocurrent;
    real        out;
    logic [5:0] code   = 6'd32;
    logic       half   = 1'b0;
    logic       sense  = 1'b0;
    logic       swap   = 1'b0;
    logic       strobe = 1'b0;
    logic       pd     = 1'b0;
    logic       fast   = 1'b0;
    logic       decision;

    ponrxtia_model #(
        .ZT_OHM(ZT_OHM), .F0_HZ(F0_HZ), .Q(Q), .NOISE_A_RTHZ(NOISE_A_RTHZ),
        .OFFSET_V(OFFSET_V), .DAC_UNIT_V(DAC_UNIT_V), .CMP_OFFSET_V(CMP_OFFSET_V),
        .CMP_NOISE_V(CMP_NOISE_V), .SENSE_TAU_S(SENSE_TAU_S), .PD_OUT_V(PD_OUT_V),
        .WAKE_TAU_S(WAKE_TAU_S), .LOOP_SLOW_HZ(LOOP_SLOW_HZ), .LOOP_FAST_HZ(LOOP_FAST_HZ),
        .LOOP_RANGE_A(LOOP_RANGE_A), .LOOP_START_A(LOOP_START_A), .STEP_S(STEP_S), .SEED(SEED)
    ) dut (
        .photocurrent(photocurrent), .code(code), .half(half), .sense(sense), .swap(swap),
        .strobe(strobe), .pd(pd), .fast(fast), .out(out), .decision(decision)
    );

    // STIMULUS SETTINGS
    string  table_path;
    string  bits_path;
    integer bit_count;
    logic   dc;            // a constant current, with an optional step
    real    step_at_s;
    real    step_to_a;
    real    pd_from_s;     // pd high from here
    real    pd_to_s;
    real    fast_level;
    real    sample_s;      // table interval, every step if zero
    real    next_write_s;
    real    tone_hz;       // tone mode when given
    real    amplitude_a;   // tone: peak; data: peak-to-peak
    real    unit_interval_s;
    real    edge_s;
    real    write_from_s;
    real    stop_s;
    logic   pattern [0:MAX_BITS-1];
    integer table_file;

    initial begin
        photocurrent = 0.0;
        if (!$value$plusargs("table=%s", table_path) || !$value$plusargs("amplitude=%f", amplitude_a) ||
            !$value$plusargs("write_from=%f", write_from_s) || !$value$plusargs("stop=%f", stop_s)) begin
            $display("ERROR: +table, +amplitude, +write_from and +stop are required");
            $fatal(1);
        end
        // POWER-DOWN, LOOP SPEED AND TABLE INTERVAL
        if (!$value$plusargs("pd_from=%f", pd_from_s))
            pd_from_s = -1.0;
        if (!$value$plusargs("pd_to=%f", pd_to_s))
            pd_to_s = -1.0;
        if (!$value$plusargs("fast=%f", fast_level))
            fast_level = 0.0;
        fast = fast_level != 0.0;
        if (!$value$plusargs("sample=%f", sample_s))
            sample_s = 0.0;
        next_write_s = write_from_s;

        // STIMULUS
        tone_hz = 0.0;
        dc      = $test$plusargs("dc");
        if (dc) begin
            if (!$value$plusargs("step_at=%f", step_at_s))
                step_at_s = stop_s + 1.0;
            if (!$value$plusargs("step_to=%f", step_to_a))
                step_to_a = amplitude_a;
        end else if (!$value$plusargs("tone=%f", tone_hz)) begin
            tone_hz = 0.0;
            if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("unit_interval=%f", unit_interval_s) ||
                !$value$plusargs("edge=%f", edge_s)) begin
                $display("ERROR: a data run needs +bits, +unit_interval and +edge");
                $fatal(1);
            end
            if (!$value$plusargs("bit_count=%d", bit_count))
                bit_count = 127;
            if (bit_count < 2 || bit_count > MAX_BITS) begin
                $display("ERROR: +bit_count=%0d lies outside 2 to %0d", bit_count, MAX_BITS);
                $fatal(1);
            end
            for (int i = 0; i < MAX_BITS; i++) pattern[i] = 1'bx;
            $readmemb(bits_path, pattern, 0, bit_count - 1);
            for (int i = 0; i < bit_count; i++) begin
                if (pattern[i] !== 1'b0 && pattern[i] !== 1'b1) begin
                    $display("ERROR: %s does not hold %0d bits", bits_path, bit_count);
                    $fatal(1);
                end
            end
        end
        table_file = $fopen(table_path, "w");
        if (table_file == 0) begin
            $display("ERROR: can't write %s", table_path);
            $fatal(1);
        end
        $fdisplay(table_file, "time diff");
    end

    // Light level of the data at time t: bit k holds from k UI, reached by a linear edge
    function automatic real data_current(real t);
        integer index;
        real    into_bit;
        real    now_level;
        real    last_level;
        index      = $rtoi(t / unit_interval_s);
        into_bit   = t - index * unit_interval_s;
        now_level  = pattern[index % bit_count] ? amplitude_a : 0.0;
        last_level = (index > 0 && pattern[(index - 1) % bit_count]) ? amplitude_a : 0.0;
        if (into_bit < edge_s)
            return last_level + (now_level - last_level) * into_bit / edge_s;
        return now_level;
    endfunction

    // PHOTOCURRENT AND TABLE
    // The stimulus moves half a step after the model, so every step sees a settled input.
    always begin
        real t;
        #(STEP_S * 0.5e12);
        t = $realtime * 1e-12;
        if (dc)
            photocurrent = t < step_at_s ? amplitude_a : step_to_a;
        else if (tone_hz > 0.0)
            photocurrent = amplitude_a * (1.0 + $sin(2.0 * PI * tone_hz * t));
        else
            photocurrent = data_current(t);
        pd = t >= pd_from_s && t < pd_to_s;
        if (t >= next_write_s) begin
            $fdisplay(table_file, "%.9e %.9e", t, out);
            next_write_s = sample_s > 0.0 ? next_write_s + sample_s : t;
        end
        if (t >= stop_s) begin
            $fclose(table_file);
            $finish;
        end
        #(STEP_S * 0.5e12);
    end

endmodule
