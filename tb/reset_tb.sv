// Reset test of sar_fsm: no output may be unknown from the assertion of reset on.
`timescale 1ns / 1ps

module reset_tb;

    localparam integer OUTPUTS = 12;

    logic clk = 1'b0;
    always #5 clk = ~clk;

    logic       rst_n    = 1'b1;
    logic       decision = 1'bx;
    logic       pd       = 1'b0;
    logic [5:0] code;
    logic       half, sense, swap, strobe_en, done, fast, strobe;

    sar_fsm fsm (
        .clk, .rst_n, .decision, .pd, .code, .half, .sense, .swap, .strobe_en, .done, .fast
    );

    strobe_gate gate (.clk, .enable(strobe_en), .strobe);

    // COMPARATOR
    // Its latch is unknown until the first strobe, then holds a seeded random
    // decision that resolves 2 ns into each strobe.
    integer seed = 7;
    always @(posedge strobe)
        #2 decision = $random(seed) & 1;

    // SAMPLING
    wire [OUTPUTS-1:0] outputs = {code, half, sense, swap, strobe_en, done, fast};

    function automatic string output_name(input integer index);
        if (index >= 6)
            return $sformatf("code[%0d]", index - 6);
        case (index)
            5:       return "half";
            4:       return "sense";
            3:       return "swap";
            2:       return "strobe_en";
            1:       return "done";
            default: return "fast";
        endcase
    endfunction

    logic               checking = 1'b0;
    logic [OUTPUTS-1:0] unknown_before = '0;
    logic [OUTPUTS-1:0] unknown_after  = '0;
    integer             samples = 0;

    task automatic sample();
        for (int index = 0; index < OUTPUTS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!checking)
                    unknown_before[index] = 1'b1;
                else if (!unknown_after[index]) begin
                    unknown_after[index] = 1'b1;
                    $display("FAIL reset_tb: %s is %b at %0.1f ns", output_name(index),
                             outputs[index], $realtime);
                end
            end
        if (checking)
            samples++;
    endtask

    always #0.5 sample();

    // SEQUENCE
    // Registers start unknown with the clock running. Reset is then asserted between
    // edges, released, asserted again once the code is held and again in mid-search,
    // this time with pd high from before the reset to after its release.
    integer unknown_count;

    initial begin
        #23 rst_n = 1'b0;
        #0.01 checking = 1'b1;
        sample();
        repeat (3) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
        repeat (30) @(posedge clk);

        #2 rst_n = 1'b0;
        #0.01 sample();
        repeat (2) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
        repeat (6) @(posedge clk);

        #1 pd = 1'b1;
        #2 rst_n = 1'b0;
        #0.01 sample();
        repeat (2) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #2 pd = 1'b0;
        repeat (100) @(posedge clk);

        unknown_count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            unknown_count += unknown_after[index];
        $display("reset_tb: %0d of %0d outputs unknown before reset, %0d unknown after it, %0d samples",
                 $countones(unknown_before), OUTPUTS, unknown_count, samples);
        $finish;
    end

endmodule
