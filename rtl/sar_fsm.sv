// Successive-approximation search that nulls the receiver's output offset through the trim DAC.
`timescale 1ns / 1ps

module sar_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,   // comparator: its p input above its n input
    input  logic       pd,         // power-down, untimed to clk
    output logic [5:0] code,
    output logic       half,
    output logic       sense,
    output logic       swap,       // comparator inputs crossed
    output logic       strobe_en,
    output logic       done,
    output logic       fast        // average-photocurrent loop at its fast corner
);

    // WAKE AND LOOP TIMES
    // The front end needs up to 500 ns after pd falls before its output can be
    // trimmed, so an interrupted trim waits 640 ns at 100 MHz.
    localparam int WAKE_CYCLES      = 64;
    // The loop's fast corner (10 to 20 MHz) has a time constant near 10 ns: 80 ns
    // after done lets it settle to the trimmed point before it goes slow.
    localparam int FAST_DONE_CYCLES = 8;

    typedef enum logic [1:0] {START, TRIAL, DECIDE, HOLD} state_t;

    state_t     state;
    logic [2:0] bit_index;
    logic [5:0] first;      // code kept by the straight search
    logic       keep;
    logic [5:0] searched;   // code the running search keeps, once its LSB is decided
    logic [6:0] total;
    logic [1:0] release_sync;
    logic       reset_n;    // rst_n, released on clk
    logic [1:0] pd_sync;
    logic       asleep;     // pd, synchronised
    logic       sense_set;
    logic       strobe_set;
    logic [$clog2(WAKE_CYCLES)-1:0] count;   // wake delay, or the fast window once done

    // The straight search ends where the output equals minus the comparator's
    // offset, the crossed one where it equals plus it. Their sum, in half units,
    // lands within one half unit of the true null, so it is kept with the half unit.
    assign keep     = decision ^ swap;
    assign searched = {code[5:1], keep};
    assign total    = first + searched + 7'd1;

    // RESET SYNCHRONISER
    // rst_n comes from the chip's power-on logic, untimed to clk. It clears every
    // flop at once, but its release reaches the state through two flops, so that the
    // whole FSM leaves reset on one edge and the flow can time that release.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_n = release_sync[1];

    // POWER-DOWN SYNCHRONISER
    // Cleared with rst_n like the release, so a reset released during power-down
    // shows pd to the state on the same edge as the release.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pd_sync <= 2'b00;
        else
            pd_sync <= {pd_sync[0], pd};
    end

    assign asleep = pd_sync[1];

    // The strobe and the sense gates are cut as soon as pd arrives, so a strobe
    // enabled on the edge that brought pd never reaches the comparator. sense may
    // glitch high for a gate delay on that edge, while the front end is already off.
    assign strobe_en = strobe_set & ~asleep;
    assign sense     = sense_set & ~asleep;

    // SEARCH
    // A trial bit and strobe_en rise together. The clock gate passes the strobe on
    // the next edge, so the DAC has a whole cycle to settle, and the decision is
    // read one cycle after that.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= START;
            bit_index  <= 3'd5;
            first      <= 6'd0;
            code       <= 6'd0;
            half       <= 1'b0;
            sense_set  <= 1'b0;
            swap       <= 1'b0;
            strobe_set <= 1'b0;
            done       <= 1'b0;
            fast       <= 1'b1;
            count      <= '0;
        end else if (asleep) begin
            // Power-down: the state, code and done hold. The loop keeps its
            // integrator through an ordinary sleep and wakes slow, because a change
            // of speed moves its output for about a microsecond; a trim that pd
            // interrupts is loaded with the wake delay and runs fast again.
            sense_set  <= 1'b0;
            strobe_set <= 1'b0;
            fast       <= !done;
            count      <= done ? '0 : WAKE_CYCLES - 1;
        end else if (!done && count != 0) begin
            // Wake delay, then a whole new trim
            count <= count - 1'b1;
            if (count == 1) begin
                state     <= START;
                bit_index <= 3'd5;
                swap      <= 1'b0;
            end
        end else begin
            if (done) begin
                if (count != 0)
                    count <= count - 1'b1;
                else
                    fast <= 1'b0;
            end

            case (state)
                START: begin
                    sense_set  <= 1'b1;
                    code       <= 6'b100000;
                    strobe_set <= 1'b1;
                    state      <= TRIAL;
                end

                TRIAL: begin
                    strobe_set <= 1'b0;
                    state      <= DECIDE;
                end

                DECIDE: begin
                    if (!keep)
                        code[bit_index] <= 1'b0;
                    if (bit_index != 3'd0) begin
                        code[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                        strobe_set             <= 1'b1;
                        state                  <= TRIAL;
                    end else if (!swap) begin
                        first     <= searched;
                        swap      <= 1'b1;
                        bit_index <= 3'd5;
                        state     <= START;
                    end else begin
                        code      <= total[6:1];
                        half      <= total[0];
                        sense_set <= 1'b0;
                        swap      <= 1'b0;
                        done      <= 1'b1;
                        count     <= FAST_DONE_CYCLES - 1;
                        state     <= HOLD;
                    end
                end

                default: state <= HOLD;
            endcase
        end
    end

endmodule
