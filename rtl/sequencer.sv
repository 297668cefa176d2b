// Slot and phase sequencer of the column, with its state on rising edges and its outputs on both edges.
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

    typedef struct packed {
        logic       started;
        logic [2:0] index;     // pixel of this slot
        logic       old_fast;  // mode of the sample phase
        logic       new_fast;  // mode of the integration
        logic       change;    // slot that switches mode
        logic [4:0] count;     // half periods since slot start
    } state_t;

    // SLOT BOUNDARY
    function automatic logic [4:0] slot_length(state_t now);
        logic [2:0] sample_end, reset_end;
        sample_end = now.old_fast ? 3'd1 : 3'd2;
        reset_end  = sample_end + (now.change ? 3'd4 : sample_end);
        return {2'b00, reset_end} + (now.new_fast ? 5'd8 : 5'd16);
    endfunction

    function automatic state_t next_slot(state_t now, logic mode_now);
        state_t next;
        next          = now;
        next.index    = now.index + 3'd1;
        next.count    = 5'd0;
        next.old_fast = now.new_fast;
        next.change   = 1'b0;
        if (now.index == 3'd7 && mode_now != now.new_fast) begin
            next.new_fast = mode_now;
            next.change   = 1'b1;
        end
        return next;
    endfunction

    // OUTPUTS OF A STATE
    // Order {strobe, frame, fast, ci_rst_n, int_on, smp_n, slot}, as in the d_cosim vector.
    function automatic logic [15:0] outputs(state_t now);
        logic [2:0] sample_end, reset_end, toggle_at, sampled_channel;
        logic       strobe_on, frame_on, fast_on, ci_rst_n_on, int_on_on;
        logic [7:0] smp_n_on;

        sample_end      = now.old_fast ? 3'd1 : 3'd2;
        reset_end       = sample_end + (now.change ? 3'd4 : sample_end);
        toggle_at       = sample_end + 3'd2;
        sampled_channel = now.index - 3'd1;

        strobe_on   = now.started && now.count < {2'b00, sample_end};
        frame_on    = now.started && now.index == 3'd0;
        fast_on     = (now.change && now.count >= {2'b00, toggle_at}) ? now.new_fast : now.old_fast;
        ci_rst_n_on = now.started && !(now.count >= {2'b00, sample_end} &&
                                       now.count <  {2'b00, reset_end});
        int_on_on   = now.started && now.count >= {2'b00, reset_end};
        smp_n_on    = ~({7'd0, strobe_on} << sampled_channel);
        return {strobe_on, frame_on, fast_on, ci_rst_n_on, int_on_on, smp_n_on, now.index ^ (now.index >> 1)};
    endfunction

    // RESET AND MODE SYNCHRONIZERS
    // MODE is read only at the end of pixel 8's slot, so its synchronizer is clocked only in that slot,
    // which spans at least four rising edges before the frame ends. The reset synchronizer never moves
    // after the start and shares the clock of the slot state.
    logic [1:0] reset_sync;
    logic [1:0] mode_sync;
    logic       reset_n;
    logic       mode_now;
    logic       slot_clock, mode_clock;

    always_ff @(posedge slot_clock or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    always_ff @(posedge mode_clock or negedge reset_n)
        if (!reset_n) mode_sync <= 2'b00;
        else          mode_sync <= {mode_sync[0], mode};

    assign mode_now = mode_sync[1];

    // STATE
    // The state is held on rising edges only and advances two half periods at a time. Only the upper
    // count bits move on every rising edge. The rest moves at a slot boundary or before the start (the
    // count's lowest bit only when a slot of odd length ends), so it sits behind a clock gate.
    logic [7:0] slot_state;                // every field but the upper count bits
    logic [3:0] count;                     // count bits 4 to 1
    logic [4:0] length;
    state_t     state, state_fall, state_rise, first_state, following_slot;

    assign state = {slot_state[7:1], count, slot_state[0]};

    // A slot lasts at least ten half periods, so at most one of the two half periods ends a slot.
    always_comb begin
        first_state         = '0;
        first_state.started = 1'b1;
        length              = slot_length(state);
        following_slot      = next_slot(state, mode_now);

        state_fall       = state;
        state_fall.count = state.count + 5'd1;
        if (!state.started)                    state_fall = first_state;
        else if (state.count == length - 5'd1) state_fall = following_slot;

        state_rise       = state_fall;
        state_rise.count = state_fall.count + 5'd1;
        if (state.started && state.count == length - 5'd2) state_rise = following_slot;
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) count <= '0;
        else          count <= state_rise.count[4:1];

    sg13g2_lgcp_1 slot_gate (
        .CLK  (clk),
        .GATE ({state_rise[11:5], state_rise.count[0]} != slot_state),
        .GCLK (slot_clock)
    );

    always_ff @(posedge slot_clock or negedge reset_n)
        if (!reset_n) slot_state <= '0;
        else          slot_state <= {state_rise[11:5], state_rise.count[0]};

    sg13g2_lgcp_1 mode_gate (
        .CLK  (clk),
        .GATE (state.started && state.index == 3'd7),
        .GCLK (mode_clock)
    );

    // OUTPUT REGISTER
    // Each output changes on the clock edge itself and never glitches. The falling-edge half loads the
    // outputs of the state one half period on, the rising-edge half those of the next state. The sample
    // selects have a register of their own, so that no clock gate drives more than eight flops.
    logic [15:0] outputs_rise, outputs_fall;

    assign outputs_rise = outputs(state_rise);
    assign outputs_fall = outputs(state_fall);

    gated_dual_edge_register #(.WIDTH(8)) phase_register (
        .clk    (clk),
        .rst_n  (reset_n),
        .d_rise ({outputs_rise[15:11], outputs_rise[2:0]}),
        .d_fall ({outputs_fall[15:11], outputs_fall[2:0]}),
        .q      ({strobe, frame, fast, ci_rst_n, int_on, slot})
    );

    gated_dual_edge_register #(.WIDTH(8)) select_register (
        .clk    (clk),
        .rst_n  (reset_n),
        .d_rise (outputs_rise[10:3]),
        .d_fall (outputs_fall[10:3]),
        .q      (smp_n)
    );

endmodule

// A rising-edge and a falling-edge half per bit, each behind its own clock gate, which opens only on
// an edge where the output is to change. Only one half moves on each edge, so the XOR that joins them
// cannot glitch.
module gated_dual_edge_register #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d_rise,
    input  logic [WIDTH-1:0] d_fall,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] rise_half, fall_half;
    logic             clk_inverted, rise_clock, fall_clock;

    assign clk_inverted = ~clk;

    sg13g2_lgcp_1 rise_gate (
        .CLK  (clk),
        .GATE (d_rise != q),
        .GCLK (rise_clock)
    );

    sg13g2_lgcp_1 fall_gate (
        .CLK  (clk_inverted),
        .GATE (d_fall != q),
        .GCLK (fall_clock)
    );

    always_ff @(posedge rise_clock or negedge rst_n)
        if (!rst_n) rise_half <= '0;
        else        rise_half <= d_rise ^ fall_half;

    always_ff @(posedge fall_clock or negedge rst_n)
        if (!rst_n) fall_half <= '0;
        else        fall_half <= d_fall ^ rise_half;

    assign q = rise_half ^ fall_half;

endmodule
