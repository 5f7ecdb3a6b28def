// Successive-approximation search that nulls the receiver's output offset through the trim DAC.
`timescale 1ns / 1ps

module sar_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,   // comparator: outp above outn
    output logic [5:0] code,
    output logic       half,
    output logic       sense,
    output logic       strobe_en,
    output logic       done
);

    typedef enum logic [1:0] {START, TRIAL, DECIDE, HOLD} state_t;

    state_t     state;
    logic [2:0] bit_index;

    // SEARCH
    // A trial bit and strobe_en rise together. The clock gate passes the strobe on
    // the next edge, so the DAC has a whole cycle to settle, and the decision is
    // read one cycle after that.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= START;
            bit_index <= 3'd5;
            code      <= 6'd0;
            half      <= 1'b0;
            sense     <= 1'b0;
            strobe_en <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                START: begin
                    sense           <= 1'b1;
                    code[bit_index] <= 1'b1;
                    strobe_en       <= 1'b1;
                    state           <= TRIAL;
                end

                TRIAL: begin
                    strobe_en <= 1'b0;
                    state     <= DECIDE;
                end

                DECIDE: begin
                    if (!decision)
                        code[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        half  <= 1'b1;
                        sense <= 1'b0;
                        done  <= 1'b1;
                        state <= HOLD;
                    end else begin
                        code[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                        strobe_en              <= 1'b1;
                        state                  <= TRIAL;
                    end
                end

                default: state <= HOLD;
            endcase
        end
    end

endmodule
