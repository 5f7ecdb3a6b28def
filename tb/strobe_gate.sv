// Behavioural latch clock gate in place of the PDK's sg13g2_lgcp_1.
`timescale 1ns / 1ps

module strobe_gate (
    input  logic clk,
    input  logic enable,
    output logic strobe
);

    logic latched;

    always_latch
        if (!clk)
            latched <= enable;

    assign strobe = clk & latched;

endmodule
