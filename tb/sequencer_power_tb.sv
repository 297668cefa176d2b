// Gate-level run of the routed sequencer through reset and two record frames, dumped for report_power.
`timescale 1ns / 1ps

module sequencer_power_tb;

    localparam real HALF = 156.25;          // half period h, ns
    localparam int  FRAME = 160;            // half periods of a record frame
    localparam int  FRAMES = 2;
    localparam int  REPORTED = 10;

    logic       clk, rst_n, mode;
    logic [2:0] slot;
    logic [7:0] smp_n;
    logic       int_on, ci_rst_n, fast, frame, strobe;

    sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .mode     (mode),
        .slot     (slot),
        .smp_n    (smp_n),
        .int_on   (int_on),
        .ci_rst_n (ci_rst_n),
        .fast     (fast),
        .frame    (frame),
        .strobe   (strobe)
    );

    // RECORD-MODE TABLE
    // Outputs h half periods after a frame starts: 20 h slots, sample 2 h, Ci reset 2 h, integration
    // 16 h, and the sample select of the previous pixel.
    function automatic logic [15:0] table_vector(int h);
        int         pixel, at;
        logic [7:0] selects;
        logic [2:0] code;

        pixel   = h % FRAME / 20;
        at      = h % FRAME % 20;
        selects = 8'hff;
        if (at < 2) selects[(pixel + 7) % 8] = 1'b0;
        code = 3'(pixel) ^ (3'(pixel) >> 1);
        return {at < 2, pixel == 0, 1'b0, !(at >= 2 && at < 4), at >= 4, selects, code};
    endfunction

    // CLOCK AND RESET
    initial begin
        clk   = 1'b0;
        rst_n = 1'b0;
        mode  = 1'b0;
        forever #(HALF) clk = ~clk;
    end

    initial #(5.5 * HALF) rst_n = 1'b1;

    // DUMP AND CHECK
    // The dump covers exactly two frames, starting half a half period after a frame edge, so that no
    // edge falls on its first or last instant.
    string vcd;
    int    checks, mismatches;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("error: no +vcd=FILE");
            $finish;
        end

        @(posedge frame);
        #(HALF / 2);
        $dumpfile(vcd);
        $dumpvars(0, dut);

        // Each half period is checked at its middle.
        for (int h = 0; h < FRAMES * FRAME; h++) begin
            checks++;
            if ({strobe, frame, fast, ci_rst_n, int_on, smp_n, slot} !== table_vector(h)) begin
                mismatches++;
                if (mismatches <= REPORTED)
                    $display("mismatch %0d h into the dump: got %b expected %b", h,
                             {strobe, frame, fast, ci_rst_n, int_on, smp_n, slot}, table_vector(h));
            end
            #(HALF);
        end

        $display("checks = %0d", checks);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
