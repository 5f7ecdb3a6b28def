// Power-down and wake sequences of sar_fsm against the receiver model, with the front end's wake modelled.
`timescale 1ns / 1ps

module power_case #(
    parameter real STEP_S = 10e-12   // the model's step
) (
    input logic clk
);

    // MODEL SETTINGS
    localparam real ZT_OHM      = 450.0;
    localparam real F0_HZ       = 5.0e9;
    localparam real Q           = 0.7;
    localparam real UNIT_V      = 1.025e-3;
    localparam real SENSE_TAU_S = 0.5e-9;
    // The idle level sits 50 mV from the trimmed one, and 100 ns is a fifth of the
    // 500 ns that the front end may take to come back within 1 mV.
    localparam real PD_OUT_V    = -40e-3;
    localparam real WAKE_TAU_S  = 100e-9;
    localparam real OFFSET_V    = 10.9e-3;   // trims to code 37
    localparam integer KNOWN    = 37;

    // FSM TIMES IN EDGES
    localparam integer TRIM_EDGES = 25;   // from the edge that runs START to the one that raises done
    localparam integer WAKE       = 64;
    localparam integer FAST_DONE  = 8;
    localparam integer MAX_EDGES  = 256;

    // CHECKS
    localparam integer HOLD = 0, NO_STROBE = 1, WAKE_DELAY = 2, RESTART = 3, DONE_LOW = 4,
                       TRIM = 5, CODE = 6, KEPT = 7, FAST = 8, SETTLED = 9, STOPPED = 10,
                       PLAN = 11, CHECK_COUNT = 12;

    function automatic string check_name(input integer check);
        case (check)
            HOLD:       return "outputs held and sense and strobe_en low while pd is synchronised high";
            NO_STROBE:  return "no strobe from pd to the new trim";
            WAKE_DELAY: return "nothing moves in the wake delay";
            RESTART:    return "new trim starts exactly 64 edges after pd is synchronised low";
            DONE_LOW:   return "done low from the interruption to the end of the new trim";
            TRIM:       return "twelve strobes and done 25 edges after START";
            CODE:       return "new trim keeps the known code";
            KEPT:       return "ordinary wake keeps code, half and done with no strobe";
            FAST:       return "fast at its level with the exact cycle counts";
            SETTLED:    return "front end settled at every strobe of the new trim";
            STOPPED:    return "no output moves while the clock is stopped";
            PLAN:       return "case runs as planned";
            default:    return "unknown check";
        endcase
    endfunction

    // LOCAL CLOCK
    // clock_on changes only while clk is low, so the gated clock has whole pulses.
    logic clock_on = 1'b1;
    wire  case_clk = clk & clock_on;

    // DEVICES
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic [5:0] code;
    logic       half, sense, swap, strobe_en, done, fast, strobe, decision;
    real        out;
    real        photocurrent = 0.0;

    sar_fsm fsm (
        .clk(case_clk), .rst_n, .decision, .pd, .code, .half, .sense, .swap, .strobe_en, .done, .fast
    );

    strobe_gate gate (.clk(case_clk), .enable(strobe_en), .strobe);

    ponrxtia_model #(
        .ZT_OHM(ZT_OHM), .F0_HZ(F0_HZ), .Q(Q), .DAC_UNIT_V(UNIT_V), .SENSE_TAU_S(SENSE_TAU_S),
        .PD_OUT_V(PD_OUT_V), .WAKE_TAU_S(WAKE_TAU_S), .STEP_S(STEP_S)
    ) model (
        .photocurrent, .code, .half, .sense, .swap, .strobe, .pd, .fast, .out, .decision
    );

    initial
        model.halt();

    // RECORD
    // Outputs 0.1 ns after each edge of the case's clock, and the strobes at each edge
    integer     edge_count;
    logic       recording = 1'b0;
    logic [5:0] code_at [MAX_EDGES];
    logic       half_at [MAX_EDGES];
    logic       sense_at [MAX_EDGES];
    logic       swap_at [MAX_EDGES];
    logic       strobe_en_at [MAX_EDGES];
    logic       done_at [MAX_EDGES];
    logic       fast_at [MAX_EDGES];
    logic       strobe_at [MAX_EDGES];
    real        wake_error_at [MAX_EDGES];   // out less the running front end's output at the strobe

    always @(posedge case_clk)
        if (recording) begin
            edge_count++;
            if (edge_count < MAX_EDGES) begin
                strobe_at[edge_count]     = 1'b0;
                wake_error_at[edge_count] = 0.0;
                #0.1;
                code_at[edge_count]      = code;
                half_at[edge_count]      = half;
                sense_at[edge_count]     = sense;
                swap_at[edge_count]      = swap;
                strobe_en_at[edge_count] = strobe_en;
                done_at[edge_count]      = done;
                fast_at[edge_count]      = fast;
            end
        end

    // Read a moment after the edge, once the recorder has moved to it
    always @(posedge strobe)
        if (recording && edge_count < MAX_EDGES) begin
            #0.05;
            strobe_at[edge_count]     = 1'b1;
            wake_error_at[edge_count] = out - model.active;
        end

    // RESULTS OF THE LAST CASE
    integer failures;
    string  name;
    logic [CHECK_COUNT-1:0] reported;

    task automatic fail(input integer check, input string detail);
        if (!reported[check]) begin
            reported[check] = 1'b1;
            failures++;
            $display("FAIL %s: %s (%s)", name, check_name(check), detail);
        end
    endtask

    // RUN
    // Cycle n runs from edge n to edge n + 1, and every action of a cycle comes 7 ns
    // after its edge, so the synchroniser takes it on edge n + 1 and the state sees
    // it from edge n + 2. rst_n is released in cycle 0. A negative cycle means from
    // the start of the case, and one past the end means never.
    //   pd_rise, pd_fall      cycles of pd
    //   reset_from, reset_to  cycles of a second reset, or -1
    //   stop_cycle            cycle whose low phase stops the clock for stop_ns, or -1;
    //                         a pd_fall in that cycle comes in the middle of the stop
    //   hold_from             first edge with pd synchronised high and no reset after it
    //   ordinary              done was high when pd arrived
    task run(input string label, input integer pd_rise, input integer pd_fall,
             input integer reset_from, input integer reset_to, input integer stop_cycle,
             input real stop_ns, input integer hold_from, input logic ordinary);
        integer asleep_to, start_edge, done_edge, fast_edge, last_edge, strobes, k;
        logic [5:0] held_code;
        logic       held_half, held_done, held_swap;
        real        worst;

        name      = label;
        failures  = 0;
        reported  = '0;
        asleep_to = pd_fall + 2;
        start_edge = asleep_to + WAKE;
        done_edge  = start_edge + TRIM_EDGES;
        fast_edge  = ordinary ? hold_from + 1 : done_edge + FAST_DONE;
        last_edge  = (fast_edge > asleep_to ? fast_edge : asleep_to) + 4;
        if (last_edge >= MAX_EDGES) begin
            fail(PLAN, $sformatf("%0d edges, more than the record holds", last_edge));
            return;
        end

        // The case starts on a falling edge, so edge 0 comes 5 ns later.
        if (clk !== 1'b0)
            @(negedge clk);
        #0 model.restart(OFFSET_V, 0.0, 0.0, 0.0, 1);
        rst_n      = 1'b0;
        pd         = pd_rise < 0;
        edge_count = -1;
        recording  = 1'b1;

        for (int cycle = 0; cycle <= last_edge; cycle++) begin
            @(posedge case_clk);
            #7;
            if (cycle == 0 || cycle == reset_to)
                rst_n = 1'b1;
            if (cycle == reset_from)
                rst_n = 1'b0;
            if (cycle == pd_rise)
                pd = 1'b1;
            if (cycle == stop_cycle)
                stop_clock(stop_ns, cycle == pd_fall);
            else if (cycle == pd_fall)
                pd = 1'b0;
        end
        @(posedge case_clk);
        #0.2 recording = 1'b0;
        if (edge_count != last_edge + 1)
            fail(PLAN, $sformatf("%0d edges recorded, %0d planned", edge_count, last_edge + 1));

        // HOLD
        held_code = code_at[hold_from];
        held_half = half_at[hold_from];
        held_done = done_at[hold_from];
        held_swap = swap_at[hold_from];
        if (held_done !== ordinary)
            fail(PLAN, $sformatf("done %b as pd arrived at edge %0d", held_done, hold_from));
        for (k = hold_from; k < asleep_to; k++)
            if (sense_at[k] !== 1'b0 || strobe_en_at[k] !== 1'b0 || code_at[k] !== held_code
                || half_at[k] !== held_half || done_at[k] !== held_done || swap_at[k] !== held_swap)
                fail(HOLD, $sformatf("edge %0d: code %0d half %b done %b swap %b sense %b strobe_en %b",
                                     k, code_at[k], half_at[k], done_at[k], swap_at[k], sense_at[k],
                                     strobe_en_at[k]));
        for (k = hold_from + 1; k <= (ordinary ? last_edge : start_edge); k++)
            if (strobe_at[k] !== 1'b0)
                fail(ordinary ? KEPT : NO_STROBE, $sformatf("strobe at edge %0d", k));

        // FAST
        for (k = hold_from + 1; k <= last_edge; k++)
            if (fast_at[k] !== (k < fast_edge))
                fail(FAST, $sformatf("fast %b at edge %0d, where it falls at edge %0d", fast_at[k], k,
                                     fast_edge));

        if (ordinary) begin
            // ORDINARY WAKE
            for (k = asleep_to; k <= last_edge; k++)
                if (code_at[k] !== held_code || half_at[k] !== held_half || done_at[k] !== 1'b1
                    || sense_at[k] !== 1'b0 || strobe_en_at[k] !== 1'b0)
                    fail(KEPT, $sformatf("edge %0d: code %0d half %b done %b sense %b strobe_en %b", k,
                                         code_at[k], half_at[k], done_at[k], sense_at[k], strobe_en_at[k]));
        end else begin
            // WAKE DELAY
            for (k = asleep_to; k < start_edge; k++)
                if (code_at[k] !== held_code || sense_at[k] !== 1'b0 || strobe_en_at[k] !== 1'b0)
                    fail(WAKE_DELAY, $sformatf("edge %0d: code %0d sense %b strobe_en %b", k, code_at[k],
                                               sense_at[k], strobe_en_at[k]));
            for (k = hold_from; k < done_edge; k++)
                if (done_at[k] !== 1'b0)
                    fail(DONE_LOW, $sformatf("done %b at edge %0d", done_at[k], k));

            // NEW TRIM
            if (code_at[start_edge] !== 6'b100000 || sense_at[start_edge] !== 1'b1
                || strobe_en_at[start_edge] !== 1'b1 || swap_at[start_edge] !== 1'b0
                || code_at[start_edge - 1] === 6'b100000 && sense_at[start_edge - 1] === 1'b1)
                fail(RESTART, $sformatf("edge %0d: code %b sense %b strobe_en %b swap %b, sense %b an edge before",
                                        start_edge, code_at[start_edge], sense_at[start_edge],
                                        strobe_en_at[start_edge], swap_at[start_edge],
                                        sense_at[start_edge - 1]));
            strobes = 0;
            worst   = 0.0;
            for (k = start_edge + 1; k <= last_edge; k++)
                if (strobe_at[k] === 1'b1) begin
                    strobes++;
                    if ((wake_error_at[k] < 0.0 ? -wake_error_at[k] : wake_error_at[k]) > worst)
                        worst = wake_error_at[k] < 0.0 ? -wake_error_at[k] : wake_error_at[k];
                end
            if (strobes != 12 || done_at[done_edge] !== 1'b1 || done_at[done_edge - 1] !== 1'b0
                || done_at[last_edge] !== 1'b1)
                fail(TRIM, $sformatf("%0d strobes, done %b at edge %0d and %b an edge before", strobes,
                                     done_at[done_edge], done_edge, done_at[done_edge - 1]));
            if (code_at[last_edge] !== KNOWN)
                fail(CODE, $sformatf("code %0d, known %0d", code_at[last_edge], KNOWN));
            // A quarter of the DAC's half unit
            if (worst > 0.25 * UNIT_V)
                fail(SETTLED, $sformatf("%0.3f mV left of the wake at a strobe", worst * 1e3));
        end

        model.halt();
    endtask

    // Stops the clock in the low phase of the current cycle, 7 ns after its edge.
    // A pd_fall due in this cycle comes halfway through the stop, and no output may
    // move.
    task automatic stop_clock(input real stop_ns, input logic pd_falls);
        logic [11:0] frozen;
        clock_on = 1'b0;
        frozen   = {code, half, sense, swap, strobe_en, done, fast};
        for (int i = 0; i < $rtoi(stop_ns); i++) begin
            #1;
            if (pd_falls && i == $rtoi(stop_ns) / 2)
                pd = 1'b0;
            if ({code, half, sense, swap, strobe_en, done, fast} !== frozen)
                fail(STOPPED, $sformatf("outputs %b became %b at %0.1f ns", frozen,
                                        {code, half, sense, swap, strobe_en, done, fast}, $realtime));
        end
        wait (clk === 1'b0);
        clock_on = 1'b1;
    endtask

endmodule
