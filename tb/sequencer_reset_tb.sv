// Reset test of the sequencer that fails on any output bit that is ever unknown.
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real HALF = 156.25;
    localparam int  RECORD_FRAME = 160;     // half periods
    localparam int  REPORTED = 10;

    logic        clk, rst_n, mode;
    logic [15:0] dout;
    logic [15:0] unknown;                   // bits ever X or Z
    int          checks, events;

    sequencer_cosim dut (
        .din  ({mode, rst_n, clk}),
        .dout (dout)
    );

    // CHECKS
    // Each output change is checked 1 ps later, once its delta cycles have
    // settled, and every output again just before each clock edge.
    task automatic check(string where);
        logic [15:0] bad;
        checks++;
        for (int i = 0; i < 16; i++) bad[i] = $isunknown(dout[i]);
        if (bad != 0) begin
            events++;
            if (events <= REPORTED)
                $display("unknown output bits %b (%s) at %0.3f ns: %b", bad, where, $realtime, dout);
        end
        unknown |= bad;
    endtask

    always @(dout) #0.001 check("after a change");

    // STIMULUS
    // Every input is driven from time zero with nonblocking assignments, so
    // the DUT's processes already wait on the falling RST_N.
    task automatic run(int half_periods);
        repeat (half_periods) begin
            #(HALF - 1.0) check("before an edge");
            #1.0 clk = ~clk;
        end
    endtask

    initial begin
        unknown = '0;
        clk   <= 1'b0;
        rst_n <= 1'b0;
        mode  <= 1'b1;
        #0.001 check("at time zero");

        // power-up reset, MODE already high
        run(11);
        #(0.4 * HALF) rst_n = 1'b1;
        #(0.6 * HALF) clk = ~clk;

        // record frame, then the change to fast and back
        run(RECORD_FRAME + 20);
        mode = 1'b0;
        run(2 * RECORD_FRAME);

        // reset mid-frame, held over one rising edge
        #(0.5 * HALF) rst_n = 1'b0;
        #(0.5 * HALF) clk = ~clk;
        run(2);
        #(0.3 * HALF) rst_n = 1'b1;
        #(0.7 * HALF) clk = ~clk;
        run(2 * RECORD_FRAME);

        $display("checks = %0d", checks);
        $display("unknown_after_reset = %0d", $countones(unknown));
        $finish;
    end

endmodule
