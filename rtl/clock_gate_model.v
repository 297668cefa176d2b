// Behavioural model of the kit's clock gate sg13g2_lgcp_1, for RTL simulation only.
`timescale 1ns / 1ps

module sg13g2_lgcp_1 (
    input  wire CLK,
    input  wire GATE,
    output wire GCLK
);

    // The latch is open while CLK is low, so GATE is held for the whole high phase.
    reg enabled;

    always @(CLK or GATE)
        if (!CLK) enabled <= GATE;

    assign GCLK = CLK & enabled;

endmodule
