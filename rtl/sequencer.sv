// Slot and phase sequencer of the column, stepping on both clock edges.
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,      // 0 record, 1 fast
    output logic [2:0] slot,      // Gray code, 000 = pixel 1
    output logic [7:0] smp_n,
    output logic       int_on,
    output logic       ci_rst_n,  // 0 = Ci reset closed
    output logic       fast,
    output logic       frame,
    output logic       strobe
);

    // RESET AND MODE SYNCHRONIZERS
    logic [1:0] reset_sync;
    logic [1:0] mode_sync;
    logic       reset_n;
    logic       mode_now;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) mode_sync <= 2'b00;
        else          mode_sync <= {mode_sync[0], mode};

    assign mode_now = mode_sync[1];

    // STATE
    logic       started, started_next;
    logic [2:0] index, index_next;         // pixel of this slot
    logic [4:0] count, count_next;         // half periods since slot start
    logic       old_fast, old_fast_next;   // mode of the sample phase
    logic       new_fast, new_fast_next;   // mode of the integration
    logic       change, change_next;       // slot that switches mode

    logic [2:0] sample_end, reset_end;
    logic [4:0] slot_end;

    always_comb begin
        sample_end = old_fast ? 3'd1 : 3'd2;
        reset_end  = sample_end + (change ? 3'd4 : sample_end);
        slot_end   = {2'b00, reset_end} + (new_fast ? 5'd8 : 5'd16);
    end

    always_comb begin
        started_next  = 1'b1;
        index_next    = index;
        count_next    = count + 5'd1;
        old_fast_next = old_fast;
        new_fast_next = new_fast;
        change_next   = change;

        if (!started) begin
            index_next    = 3'd0;
            count_next    = 5'd0;
            old_fast_next = 1'b0;
            new_fast_next = 1'b0;
            change_next   = 1'b0;
        end else if (count == slot_end - 5'd1) begin
            index_next    = index + 3'd1;
            count_next    = 5'd0;
            old_fast_next = new_fast;
            change_next   = 1'b0;
            if (index == 3'd7 && mode_now != new_fast) begin
                new_fast_next = mode_now;
                change_next   = 1'b1;
            end
        end
    end

    dual_edge_register #(.WIDTH(12)) state_register (
        .clk   (clk),
        .rst_n (reset_n),
        .d     ({started_next, index_next, count_next, old_fast_next, new_fast_next, change_next}),
        .q     ({started, index, count, old_fast, new_fast, change})
    );

    // OUTPUT DECODE
    // Outputs are decoded from the next state and registered, so each one
    // changes on the clock edge itself and never glitches.
    logic [2:0] sample_end_next, reset_end_next, toggle_at, sampled_channel;
    logic [2:0] slot_next;
    logic [7:0] smp_n_next;
    logic       int_on_next, ci_rst_n_next, fast_next, frame_next, strobe_next;

    always_comb begin
        sample_end_next = old_fast_next ? 3'd1 : 3'd2;
        reset_end_next  = sample_end_next + (change_next ? 3'd4 : sample_end_next);
        toggle_at       = sample_end_next + 3'd2;
        sampled_channel = index_next - 3'd1;

        strobe_next   = started_next && count_next < {2'b00, sample_end_next};
        frame_next    = started_next && index_next == 3'd0;
        fast_next     = (change_next && count_next >= {2'b00, toggle_at}) ? new_fast_next : old_fast_next;
        ci_rst_n_next = started_next && !(count_next >= {2'b00, sample_end_next} &&
                                          count_next <  {2'b00, reset_end_next});
        int_on_next   = started_next && count_next >= {2'b00, reset_end_next};
        smp_n_next    = ~({7'd0, strobe_next} << sampled_channel);
        slot_next     = index_next ^ (index_next >> 1);
    end

    dual_edge_register #(.WIDTH(16)) output_register (
        .clk   (clk),
        .rst_n (reset_n),
        .d     ({strobe_next, frame_next, fast_next, ci_rst_n_next, int_on_next, smp_n_next, slot_next}),
        .q     ({strobe, frame, fast, ci_rst_n, int_on, smp_n, slot})
    );

endmodule

// One posedge and one negedge flop per bit. Only one of the pair moves on
// each edge, so the XOR that joins them cannot glitch.
module dual_edge_register #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] rise_half, fall_half;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rise_half <= '0;
        else        rise_half <= d ^ fall_half;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) fall_half <= '0;
        else        fall_half <= d ^ rise_half;

    assign q = rise_half ^ fall_half;

endmodule
