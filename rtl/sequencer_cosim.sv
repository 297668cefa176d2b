// Sequencer with one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire  [2:0]  din,   // {mode, rst_n, clk}
    output logic [15:0] dout   // {strobe, frame, fast, ci_rst_n, int_on, smp_n, slot}
);

    sequencer core (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .mode     (din[2]),
        .slot     (dout[2:0]),
        .smp_n    (dout[10:3]),
        .int_on   (dout[11]),
        .ci_rst_n (dout[12]),
        .fast     (dout[13]),
        .frame    (dout[14]),
        .strobe   (dout[15])
    );

endmodule
