// Successive-approximation search that nulls the receiver's output offset through the trim DAC.
`timescale 1ns / 1ps

module sar_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,   // comparator: its p input above its n input
    output logic [5:0] code,
    output logic       half,
    output logic       sense,
    output logic       swap,       // comparator inputs crossed
    output logic       strobe_en,
    output logic       done
);

    typedef enum logic [1:0] {START, TRIAL, DECIDE, HOLD} state_t;

    state_t     state;
    logic [2:0] bit_index;
    logic [5:0] first;      // code kept by the straight search
    logic       keep;
    logic [5:0] searched;   // code the running search keeps, once its LSB is decided
    logic [6:0] total;
    logic [1:0] release_sync;
    logic       reset_n;    // rst_n, released on clk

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

    // SEARCH
    // A trial bit and strobe_en rise together. The clock gate passes the strobe on
    // the next edge, so the DAC has a whole cycle to settle, and the decision is
    // read one cycle after that.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= START;
            bit_index <= 3'd5;
            first     <= 6'd0;
            code      <= 6'd0;
            half      <= 1'b0;
            sense     <= 1'b0;
            swap      <= 1'b0;
            strobe_en <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                START: begin
                    sense     <= 1'b1;
                    code      <= 6'b100000;
                    strobe_en <= 1'b1;
                    state     <= TRIAL;
                end

                TRIAL: begin
                    strobe_en <= 1'b0;
                    state     <= DECIDE;
                end

                DECIDE: begin
                    if (!keep)
                        code[bit_index] <= 1'b0;
                    if (bit_index != 3'd0) begin
                        code[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                        strobe_en              <= 1'b1;
                        state                  <= TRIAL;
                    end else if (!swap) begin
                        first     <= searched;
                        swap      <= 1'b1;
                        bit_index <= 3'd5;
                        state     <= START;
                    end else begin
                        code  <= total[6:1];
                        half  <= total[0];
                        sense <= 1'b0;
                        swap  <= 1'b0;
                        done  <= 1'b1;
                        state <= HOLD;
                    end
                end

                default: state <= HOLD;
            endcase
        end
    end

endmodule
