// =============================================================================
// sequencer.sv    charge-balance sequencer of perigee-balance
// =============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic       above,
    input  logic       below,
    input  logic [5:0] short_cycles,
    output logic       en,
    output logic       cmp_en,
    output logic       strobe,
    output logic       tg1,
    output logic       tg2,
    output logic       sk1,
    output logic       sk2,
    output logic       done,
    output logic       timeout
);

    localparam logic [5:0] PULSE_LIMIT = 6'd63;

    // HOLD is a comparison with the top gate of the last pulse still closed.
    typedef enum logic [2:0] {
        SLEEP   = 3'd0,
        CHECK   = 3'd1,
        SHORT   = 3'd2,
        COMPARE = 3'd3,
        PULSE   = 3'd4,
        HOLD    = 3'd5,
        FINISH  = 3'd6
    } state_t;

    state_t     state, state_next;
    logic       wake_seen;
    logic       lower_e1, lower_e1_next;
    logic       connected, connected_next;
    logic [5:0] cycles, cycles_next;
    logic [5:0] pulses, pulses_next;
    logic       done_next, timeout_next;
    logic       in_window;

    // The latches decide within 1 us of a rising edge and hold until the
    // next, so ABOVE and BELOW are read at falling edges unsynchronised.
    assign in_window = !above && !below;

    // -------------------------------------------------------------------------
    // Wake synchroniser
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) wake_seen <= 1'b0;
        else        wake_seen <= wake;

    // -------------------------------------------------------------------------
    // State machine, falling edges
    // -------------------------------------------------------------------------

    always_comb begin
        state_next     = state;
        lower_e1_next  = lower_e1;
        connected_next = connected;
        cycles_next    = cycles;
        pulses_next    = pulses;
        done_next      = done;
        timeout_next   = timeout;

        if (!wake_seen) begin
            state_next   = SLEEP;
            done_next    = 1'b0;
            timeout_next = 1'b0;
        end else begin
            case (state)
                SLEEP: begin
                    state_next     = CHECK;
                    lower_e1_next  = 1'b0;
                    connected_next = 1'b0;
                    cycles_next    = 6'd0;
                    pulses_next    = 6'd0;
                end

                // An inside reading here may come from a pair beyond the
                // preamplifiers' input range, so it earns one short cycle.
                CHECK:
                    if (in_window) begin
                        state_next     = SHORT;
                        cycles_next    = 6'd0;
                        connected_next = 1'b1;
                    end else if (short_cycles == 6'd0) begin
                        state_next = COMPARE;
                    end else begin
                        state_next     = SHORT;
                        cycles_next    = short_cycles - 6'd1;
                        connected_next = 1'b1;
                    end

                SHORT:
                    if (cycles == 6'd0) state_next  = COMPARE;
                    else                cycles_next = cycles - 6'd1;

                // DONE and TIMEOUT take WAKE unsynchronised, so that a
                // request withdrawn before its result never reports one.
                COMPARE, HOLD:
                    if (in_window && connected) begin
                        state_next = FINISH;
                        done_next  = wake;
                    end else if (in_window) begin
                        state_next     = SHORT;
                        cycles_next    = 6'd0;
                        connected_next = 1'b1;
                    end else if (pulses == PULSE_LIMIT) begin
                        state_next   = FINISH;
                        timeout_next = wake;
                    end else begin
                        // Both comparators high cannot happen in a sound
                        // window; it is taken as above.
                        state_next     = PULSE;
                        lower_e1_next  = above;
                        pulses_next    = pulses + 6'd1;
                        connected_next = 1'b1;
                    end

                PULSE:
                    state_next = HOLD;

                FINISH:
                    if (!done && !timeout) state_next = SLEEP;

                default:
                    state_next = SLEEP;
            endcase
        end
    end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= SLEEP;
            lower_e1  <= 1'b0;
            connected <= 1'b0;
            cycles    <= 6'd0;
            pulses    <= 6'd0;
            done      <= 1'b0;
            timeout   <= 1'b0;
        end else begin
            state     <= state_next;
            lower_e1  <= lower_e1_next;
            connected <= connected_next;
            cycles    <= cycles_next;
            pulses    <= pulses_next;
            done      <= done_next;
            timeout   <= timeout_next;
        end

    // -------------------------------------------------------------------------
    // Switch commands
    // -------------------------------------------------------------------------

    // Registered from the next state, so the switches see no decode glitch.
    // WAKE enters unsynchronised to open every switch at the first falling
    // edge after it falls; a late sample only opens them one period later.
    // Both gates close for the period that starts with DONE or TIMEOUT, so the
    // comparator powers down into the driven CM line and not into a floating
    // pair.
    logic finishing;

    assign finishing = state_next == FINISH && state != FINISH;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            tg1 <= 1'b0;
            tg2 <= 1'b0;
            sk1 <= 1'b0;
            sk2 <= 1'b0;
        end else begin
            tg1 <= wake && (state_next == SHORT || finishing ||
                            ((state_next == PULSE || state_next == HOLD) && !lower_e1_next));
            tg2 <= wake && (state_next == SHORT || finishing ||
                            ((state_next == PULSE || state_next == HOLD) && lower_e1_next));
            sk1 <= wake && state_next == PULSE && lower_e1_next;
            sk2 <= wake && state_next == PULSE && !lower_e1_next;
        end

    // -------------------------------------------------------------------------
    // Analog enables and comparator strobe
    // -------------------------------------------------------------------------

    // The comparator stops with DONE, TIMEOUT or WAKE, while the gates closed
    // at that edge still hold the pair on CM. A gate opens slowly after its
    // command falls, and the CM buffer must still drive CM while it does, so
    // EN holds until the rising edge after the last switch has opened. The
    // request term keeps EN up across the DONE edge, where CMP_EN falls and the
    // gates close together, so no race between those flops reaches EN.
    logic finished, held, closed;

    assign cmp_en = wake && rst_n && !done && !timeout;
    assign closed = tg1 || tg2 || sk1 || sk2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            finished <= 1'b0;
            held     <= 1'b0;
        end else begin
            finished <= done || timeout;
            held     <= closed;
        end

    assign en = cmp_en || (rst_n && ((wake && !finished) || held || closed));

    sky130_fd_sc_hd__dlclkp_1 strobe_gate (
        .GATE (cmp_en),
        .CLK  (clk),
        .GCLK (strobe)
    );

endmodule
