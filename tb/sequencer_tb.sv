// Self-checking testbench of the sequencer against a frame-by-frame model of the timing table.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real HALF = 156.25;          // half period h, ns
    localparam real SAMPLE_BEFORE = 1.0;    // ns ahead of each edge
    localparam int  SEED = 20261222;
    localparam int  MODE_CHANGES = 60;
    localparam int  RESETS = 12;
    localparam int  REPORTED = 10;          // mismatches printed in full

    // Stimulus is applied at fixed fractions of a half period, well away from
    // both clock edges, so the order of TB and DUT processes never matters.
    localparam real AT_MODE = 0.3 * HALF;
    localparam real AT_ASSERT = 0.5 * HALF;
    localparam real AT_RELEASE = 0.7 * HALF;

    logic        clk, rst_n, mode;
    logic [15:0] dout;

    sequencer_cosim dut (
        .din  ({mode, rst_n, clk}),
        .dout (dout)
    );

    // REFERENCE MODEL
    // One whole frame is decoded from the table into a queue of output
    // vectors, one per half period, when the previous frame has run out.
    logic [15:0] plan[$];
    logic [15:0] expected;
    bit          running, released, armed;
    int          posedges_since_release;
    bit          frame_fast;                 // mode of the frame now running
    bit          synced_last, synced_before; // MODE at the last two rising edges

    // The sample phase of pixel 1's slot belongs to pixel 8, so in a mode
    // change it keeps the mode that pixel 8 integrated in. FRAME is high for
    // the whole of pixel 1's slot.
    function automatic logic [15:0] table_vector(int pixel, int h, bit fast, bit previous_fast, bit change);
        int   sample_length, reset_length, window_start;
        logic strobe, frame, half_park, ci_rst_n, int_on;
        logic [7:0] smp_n;
        logic [2:0] code;

        sample_length = ((pixel == 1) ? previous_fast : fast) ? 1 : 2;
        reset_length  = (pixel == 1 && change) ? 4 : (fast ? 1 : 2);
        window_start  = sample_length + reset_length;

        strobe   = h < sample_length;
        smp_n    = 8'hff;
        if (strobe) smp_n[(pixel + 6) % 8] = 1'b0;   // the previous pixel, 8 before 1
        ci_rst_n = !(h >= sample_length && h < window_start);
        int_on   = h >= window_start;
        frame    = pixel == 1;
        code     = 3'(pixel - 1) ^ (3'(pixel - 1) >> 1);

        if (pixel == 1 && change) half_park = (h >= sample_length + reset_length / 2) ? fast : previous_fast;
        else                      half_park = fast;

        return {strobe, frame, half_park, ci_rst_n, int_on, smp_n, code};
    endfunction

    function automatic int slot_length(int pixel, bit fast, bit previous_fast, bit change);
        int sample_length, reset_length;
        sample_length = ((pixel == 1) ? previous_fast : fast) ? 1 : 2;
        reset_length  = (pixel == 1 && change) ? 4 : (fast ? 1 : 2);
        return sample_length + reset_length + (fast ? 8 : 16);
    endfunction

    // COVERAGE
    int frames_record, frames_fast, changes_to_fast, changes_to_record;
    int resets_in_record, resets_in_fast, resets_while_starting, toggles_near_frame_end;

    task automatic add_frame(bit fast, bit previous_fast);
        bit change;
        change = fast != previous_fast;
        for (int pixel = 1; pixel <= 8; pixel++)
            for (int h = 0; h < slot_length(pixel, fast, previous_fast, change); h++)
                plan.push_back(table_vector(pixel, h, fast, previous_fast, change));
        if (fast) frames_fast++; else frames_record++;
        if (change && fast)  changes_to_fast++;
        if (change && !fast) changes_to_record++;
    endtask

    // The first frame after reset is a record frame, as the reset state is.
    // RST_N passes two rising-edge flops, and the first slot starts on the
    // edge after the second of them.
    task automatic model_edge(bit rising);
        if (running) begin
            if (plan.size() == 0) begin
                add_frame(synced_before, frame_fast);
                frame_fast = synced_before;
            end
            expected = plan.pop_front();
        end else if (armed) begin
            running    = 1;
            frame_fast = 0;
            add_frame(0, 0);
            expected = plan.pop_front();
        end else if (released && rising) begin
            posedges_since_release++;
            armed = posedges_since_release == 2;
        end

        if (rising) begin
            synced_before = synced_last;
            synced_last   = mode;
        end
    endtask

    task automatic model_assert;
        if (running && frame_fast) resets_in_fast++;
        if (running && !frame_fast) resets_in_record++;
        if (released && !running) resets_while_starting++;
        running  = 0;
        released = 0;
        armed    = 0;
        plan.delete();
        expected = '0;
    endtask

    task automatic model_release;
        released = 1;
        posedges_since_release = 0;
    endtask

    // GLITCH MONITOR
    // Outputs may move only on a clock edge or when RST_N is asserted.
    realtime last_edge, last_assert;
    int      glitches;

    always @(dout)
        if ($realtime != last_edge && $realtime != last_assert) begin
            glitches++;
            if (glitches <= REPORTED)
                $display("glitch at %0.3f ns: outputs %h between edges", $realtime, dout);
        end

    // CHECK
    int seed, checks, mismatches;

    function automatic int draw(int low, int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic string fields(logic [15:0] v);
        return $sformatf("strobe %b frame %b fast %b ci_rst_n %b int_on %b smp_n %b slot %b",
                         v[15], v[14], v[13], v[12], v[11], v[10:3], v[2:0]);
    endfunction

    task automatic compare;
        checks++;
        if (dout !== expected) begin
            mismatches++;
            if (mismatches <= REPORTED)
                $display("mismatch at %0.3f ns\n  got      %s\n  expected %s", $realtime, fields(dout), fields(expected));
        end
    endtask

    // STIMULUS
    int  half_period, changes_done, resets_done;
    int  next_change, next_reset, release_at, near_end, last_event;
    bit  hold_reset;
    real elapsed;

    initial begin
        seed        = SEED;
        last_edge   = 0;
        last_assert = 0;
        expected    = '0;
        clk   <= 1'b0;
        rst_n <= 1'b0;
        mode  <= 1'b0;

        release_at  = 6;
        hold_reset  = 1;
        next_change = 900;
        next_reset  = 2500;
        near_end    = -1;

        for (half_period = 1; changes_done < MODE_CHANGES || resets_done < RESETS || half_period < last_event + 400; half_period++) begin
            #(HALF - SAMPLE_BEFORE - elapsed);
            compare();
            #(SAMPLE_BEFORE);

            // clock edge
            last_edge = $realtime;
            clk = ~clk;
            model_edge(clk);
            elapsed = 0;

            // MODE at a random half period, or a few half periods before the frame ends
            if ((changes_done < MODE_CHANGES) &&
                ((near_end < 0 && half_period == next_change) || (near_end >= 0 && running && plan.size() == near_end))) begin
                #(AT_MODE);
                elapsed = AT_MODE;
                mode = ~mode;
                if (near_end >= 0) toggles_near_frame_end++;
                changes_done++;
                last_event = half_period;
                near_end = -1;
                if (draw(0, 3) == 0) near_end = draw(0, 5);
                else next_change = half_period + draw(4, 240);
            end

            // RST_N asserted and released mid-frame
            if (!hold_reset && resets_done < RESETS && half_period == next_reset) begin
                #(AT_ASSERT - elapsed);
                elapsed = AT_ASSERT;
                last_assert = $realtime;
                rst_n = 1'b0;
                model_assert();
                hold_reset = 1;
                release_at = half_period + draw(0, 12);
                resets_done++;
            end
            if (hold_reset && half_period == release_at) begin
                #(AT_RELEASE - elapsed);
                elapsed = AT_RELEASE;
                rst_n = 1'b1;
                model_release();
                last_event = half_period;
                hold_reset = 0;
                if (draw(0, 3) == 0) next_reset = half_period + draw(1, 3);
                else next_reset = half_period + draw(300, 1500);
            end
        end

        // REPORT
        $display("checks = %0d", checks);
        $display("mismatches = %0d", mismatches);
        $display("glitches = %0d", glitches);
        $display("frames record %0d fast %0d, changes to fast %0d to record %0d, resets in record %0d in fast %0d before the first slot %0d, toggles near a frame end %0d",
                 frames_record, frames_fast, changes_to_fast, changes_to_record, resets_in_record, resets_in_fast, resets_while_starting, toggles_near_frame_end);
        $display("coverage_holes = %0d", coverage_holes());
        $display("failures = %0d", mismatches + glitches + coverage_holes());
        $finish;
    end

    function automatic int coverage_holes;
        return (frames_record == 0) + (frames_fast == 0) + (changes_to_fast == 0) + (changes_to_record == 0) +
               (resets_in_record == 0) + (resets_in_fast == 0) + (resets_while_starting == 0) +
               (toggles_near_frame_end == 0);
    endfunction

endmodule
