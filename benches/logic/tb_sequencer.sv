// =============================================================================
// tb_sequencer.sv    self-checking testbench of the sequencer
// =============================================================================

`timescale 1ns / 1ps

module tb_sequencer;

    // =========================================================================
    // Constants
    // =========================================================================

    localparam real PERIOD      = 10000.0;
    localparam real HALF        = 5000.0;
    localparam real WAKE_OFFSET = 200.0;
    localparam real LATCH_DELAY = 400.0;
    localparam real TAU_SHORT   = 160000.0;
    localparam real WINDOW_MV   = 40.0;
    localparam real SLACK       = 1.0;
    localparam real BENCH_LIMIT = 60.0e6;

    // Latch script codes
    localparam int MODEL  = 0;
    localparam int INSIDE = 1;
    localparam int ABOVE  = 2;
    localparam int BELOW  = 3;

    // =========================================================================
    // Design and its co-simulation wrapper
    // =========================================================================

    logic       clk          = 1'b0;
    logic       rst_n        = 1'b1;
    logic       wake         = 1'b0;
    logic       above        = 1'b0;
    logic       below        = 1'b0;
    logic [5:0] short_cycles = 6'd0;

    wire        en, cmp_en, strobe, tg1, tg2, sk1, sk2, done, timeout;
    wire  [8:0] outputs = {en, cmp_en, strobe, tg1, tg2, sk1, sk2, done, timeout};
    wire  [8:0] cosim_outputs;

    sequencer dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .wake         (wake),
        .above        (above),
        .below        (below),
        .short_cycles (short_cycles),
        .en           (en),
        .cmp_en       (cmp_en),
        .strobe       (strobe),
        .tg1          (tg1),
        .tg2          (tg2),
        .sk1          (sk1),
        .sk2          (sk2),
        .done         (done),
        .timeout      (timeout)
    );

    sequencer_cosim cosim (
        .pins_in  ({clk, rst_n, wake, above, below, short_cycles}),
        .pins_out (cosim_outputs)
    );

    always #(HALF) clk = ~clk;

    // =========================================================================
    // Bookkeeping
    // =========================================================================

    int checks   = 0;
    int failures = 0;
    int unknowns = 0;

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("miss  %10.3f us  %s", $realtime / 1000.0, what);
        end
    endtask

    function automatic bit near(input real value, input real expected);
        return value > expected - SLACK && value < expected + SLACK;
    endfunction

    // Rising edges come at 5 us + k x 10 us
    function automatic real next_rise(input real after);
        return HALF + PERIOD * ($floor((after - HALF) / PERIOD) + 1.0);
    endfunction

    task automatic wait_until(input real moment);
        if ($realtime < moment) #(moment - $realtime);
    endtask

    task automatic banner(input string name);
        $display("case  %10.3f us  %s", $realtime / 1000.0, name);
    endtask

    // =========================================================================
    // Electrode pair and latch models
    // =========================================================================

    // E1 - E2 in mV. Both gates decay it with the short-phase time constant,
    // and a pulse moves it by step_mv over one period.
    real        pair_mv       = 0.0;
    real        step_mv       = 60.0;
    real        pair_time     = 0.0;
    logic [3:0] pair_switches = 4'b0000;
    bit         out_of_range  = 1'b0;
    bit         stuck_above   = 1'b0;
    bit         gate_closed   = 1'b0;
    int         script [1:8];
    int         strobe_count  = 0;

    task automatic advance_pair;
        real span;
        span = $realtime - pair_time;
        if (pair_switches[3] && pair_switches[2])
            pair_mv = pair_mv * $exp(-span / TAU_SHORT);
        else if (pair_switches[1] && pair_switches[2])
            pair_mv = pair_mv - step_mv * span / PERIOD;
        else if (pair_switches[0] && pair_switches[3])
            pair_mv = pair_mv + step_mv * span / PERIOD;
        pair_time = $realtime;
    endtask

    always @(tg1, tg2, sk1, sk2) begin
        advance_pair;
        pair_switches = {tg1, tg2, sk1, sk2};
        if (tg1 === 1'b1 || tg2 === 1'b1) gate_closed = 1'b1;
    end

    // Script entries override the pair for the first strobes after WAKE.
    always @(posedge strobe) begin : latch_model
        int code;
        bit next_above, next_below;

        strobe_count = strobe_count + 1;
        advance_pair;
        code = strobe_count <= 8 ? script[strobe_count] : MODEL;
        case (code)
            INSIDE:  {next_above, next_below} = 2'b00;
            ABOVE:   {next_above, next_below} = 2'b10;
            BELOW:   {next_above, next_below} = 2'b01;
            default:
                if (stuck_above)
                    {next_above, next_below} = 2'b10;
                else if (out_of_range && !gate_closed)
                    {next_above, next_below} = 2'b00;
                else
                    {next_above, next_below} = {pair_mv > WINDOW_MV, pair_mv < -WINDOW_MV};
        endcase
        above <= #(LATCH_DELAY) next_above;
        below <= #(LATCH_DELAY) next_below;
    end

    task automatic clear_script;
        for (int index = 1; index <= 8; index++) script[index] = MODEL;
    endtask

    // =========================================================================
    // Request monitors
    // =========================================================================

    bit  counting = 1'b0;
    bit  sleeping = 1'b0;
    bit  aborting = 1'b0;
    bit  reset_seen = 1'b0;
    bit  released   = 1'b0;
    bit  gate_seen  = 1'b0;
    real t_wake, t_release, t_clear, t_flag;
    real t_first_rise, t_first_strobe, t_first_close;
    real t_en_fall = -1.0, t_cmp_fall = -1.0;
    real short_start, short_first;
    int  short_count, pulses_seen, pulses_above, pulses_below;
    int  clk_rises, strobe_rises;
    int  strobe_total = 0, en_falls = 0;
    logic [3:0] switches_before = 4'b0000;

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(posedge strobe) strobe_total = strobe_total + 1;

    // Falls of EN that last, so that a zero-width pulse between two updates
    // at one edge is not taken for one
    always @(negedge en) begin : en_fall_monitor
        real fall_time;
        fall_time = $realtime;
        #0.5;
        if (en === 1'b0) begin
            en_falls  = en_falls + 1;
            t_en_fall = fall_time;
        end
    end

    always @(negedge cmp_en) t_cmp_fall = $realtime;

    // A gate seen closed at a rising edge, so the closure at DONE never counts
    always @(posedge clk) if (tg1 === 1'b1 || tg2 === 1'b1) gate_seen = 1'b1;

    always @(posedge clk) if (counting) begin
        clk_rises = clk_rises + 1;
        if (t_first_rise < 0.0) t_first_rise = $realtime;
    end

    always @(posedge strobe) if (counting) begin
        strobe_rises = strobe_rises + 1;
        if (t_first_strobe < 0.0) t_first_strobe = $realtime;
    end

    always @(posedge tg1 or posedge tg2)
        if (counting && t_first_close < 0.0) t_first_close = $realtime;

    wire both_gates = tg1 && tg2;

    // The closure that starts with DONE or TIMEOUT is not a short cycle
    always @(posedge both_gates) if (counting) begin : short_monitor
        real start;
        start = $realtime;
        #1;
        if (!done && !timeout) begin
            short_start = start;
            short_count = short_count + 1;
        end
    end

    always @(negedge both_gates)
        if (counting && short_count == 1 && short_first < 0.0)
            short_first = $realtime - short_start;

    always @(posedge sk1) if (counting) begin
        pulses_seen  = pulses_seen + 1;
        pulses_above = pulses_above + 1;
    end

    always @(posedge sk2) if (counting) begin
        pulses_seen  = pulses_seen + 1;
        pulses_below = pulses_below + 1;
    end

    always @(posedge done or posedge timeout) t_flag = $realtime;

    // =========================================================================
    // Invariant monitors
    // =========================================================================

    int unknown_events  = 0;
    int cosim_samples   = 0, cosim_misses    = 0;
    int switch_samples  = 0, polarity_misses = 0;
    int hold_samples    = 0, hold_misses     = 0;
    int width_samples   = 0, width_misses    = 0;
    int align_samples   = 0, align_misses    = 0;
    int en_samples      = 0, en_misses       = 0;
    int cmp_samples     = 0, cmp_misses      = 0;
    int strobe_samples  = 0, strobe_misses   = 0, sleep_strobes = 0;
    int done_samples    = 0, done_misses     = 0;
    int order_samples   = 0, order_misses    = 0;
    int released_events = 0, released_mark = 0;
    real sk1_rise = 0.0, sk2_rise = 0.0;
    logic [3:0] last_switches = 4'b0000;

    // Unknown outputs, after the first reset
    always @(outputs, cosim_outputs) begin
        #1;
        if (reset_seen && ^{outputs, cosim_outputs} === 1'bx) begin
            unknowns       = unknowns + 1;
            unknown_events = unknown_events + 1;
            $display("miss  %10.3f us  unknown output, design %b, wrapper %b",
                     $realtime / 1000.0, outputs, cosim_outputs);
        end
    end

    // The wrapper must agree with the design
    always @(outputs, cosim_outputs) begin
        #1;
        if (reset_seen) begin
            cosim_samples = cosim_samples + 1;
            if (cosim_outputs !== outputs) begin
                cosim_misses = cosim_misses + 1;
                $display("miss  %10.3f us  wrapper %b against design %b",
                         $realtime / 1000.0, cosim_outputs, outputs);
            end
        end
    end

    // Switches move at falling edges alone, or with the reset
    always @(tg1, tg2, sk1, sk2) if (reset_seen && rst_n) begin
        align_samples = align_samples + 1;
        if ($time % 10000 != 0) align_misses = align_misses + 1;
    end

    // Polarity, no shoot-through, top gate held after each pulse
    always @(negedge clk) begin
        #1;
        if (reset_seen && rst_n) begin
            switch_samples = switch_samples + 1;
            if ((sk1 && !(tg2 && !tg1)) || (sk2 && !(tg1 && !tg2)) || (sk1 && sk2)) begin
                polarity_misses = polarity_misses + 1;
                $display("miss  %10.3f us  switch set tg1 %b tg2 %b sk1 %b sk2 %b",
                         $realtime / 1000.0, tg1, tg2, sk1, sk2);
            end
            if (wake && !aborting && last_switches[1] && !sk1) begin
                hold_samples = hold_samples + 1;
                if (!(tg2 && !tg1)) hold_misses = hold_misses + 1;
            end
            if (wake && !aborting && last_switches[0] && !sk2) begin
                hold_samples = hold_samples + 1;
                if (!(tg1 && !tg2)) hold_misses = hold_misses + 1;
            end
        end
        last_switches = {tg1, tg2, sk1, sk2};
    end

    // Every pulse lasts exactly one period
    always @(posedge sk1) sk1_rise = $realtime;
    always @(posedge sk2) sk2_rise = $realtime;

    always @(negedge sk1) if (reset_seen && rst_n && !aborting) begin
        width_samples = width_samples + 1;
        if (!near($realtime - sk1_rise, PERIOD)) width_misses = width_misses + 1;
    end

    always @(negedge sk2) if (reset_seen && rst_n && !aborting) begin
        width_samples = width_samples + 1;
        if (!near($realtime - sk2_rise, PERIOD)) width_misses = width_misses + 1;
    end

    // CMP_EN is WAKE and not DONE and not TIMEOUT, held off in reset
    always @(cmp_en, wake, rst_n, done, timeout) begin
        #1;
        if (reset_seen) begin
            cmp_samples = cmp_samples + 1;
            if (cmp_en !== (wake && rst_n && !done && !timeout)) begin
                cmp_misses = cmp_misses + 1;
                $display("miss  %10.3f us  CMP_EN %b with WAKE %b, RST_N %b, DONE %b, TIMEOUT %b",
                         $realtime / 1000.0, cmp_en, wake, rst_n, done, timeout);
            end
        end
    end

    // EN is CMP_EN, or any switch closed now or at the last rising edge, so
    // that it falls at the rising edge after the last switch has opened
    bit switch_at_rise = 1'b0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) switch_at_rise <= 1'b0;
        else        switch_at_rise <= tg1 || tg2 || sk1 || sk2;

    always @(en, wake, rst_n, done, timeout, switch_at_rise, tg1, tg2, sk1, sk2) begin
        #1;
        if (reset_seen) begin
            en_samples = en_samples + 1;
            if (en !== ((wake && rst_n && !done && !timeout) ||
                        (rst_n && (switch_at_rise || tg1 || tg2 || sk1 || sk2)))) begin
                en_misses = en_misses + 1;
                $display("miss  %10.3f us  EN %b with WAKE %b, RST_N %b, DONE %b, TIMEOUT %b, switches %b%b%b%b, at rise %b",
                         $realtime / 1000.0, en, wake, rst_n, done, timeout,
                         tg1, tg2, sk1, sk2, switch_at_rise);
            end
        end
    end

    // STROBE only with CMP_EN, never in sleep
    always @(posedge strobe) if (reset_seen) begin
        strobe_samples = strobe_samples + 1;
        if (!(clk === 1'b1 && cmp_en === 1'b1 && wake === 1'b1 && !done && !timeout))
            strobe_misses = strobe_misses + 1;
        if (sleeping) sleep_strobes = sleep_strobes + 1;
    end

    // DONE only after a gate has closed in the same wake
    always @(posedge done) if (reset_seen) begin
        done_samples = done_samples + 1;
        if (!gate_seen) done_misses = done_misses + 1;
    end

    // Power-down order after every DONE and TIMEOUT, whenever WAKE falls
    always @(posedge done or posedge timeout) if (reset_seen && rst_n) begin : order_monitor
        bit  ok;
        int  strobes, falls;
        real edge_time;
        edge_time = $realtime;
        strobes   = strobe_total;
        falls     = en_falls;
        #1;
        ok = tg1 === 1'b1 && tg2 === 1'b1 && sk1 === 1'b0 && sk2 === 1'b0 &&
             cmp_en === 1'b0 && en === 1'b1;
        @(posedge clk);
        #1;
        ok = ok && tg1 === 1'b1 && tg2 === 1'b1 && en === 1'b1;
        @(negedge clk);
        #1;
        ok = ok && {tg1, tg2, sk1, sk2} === 4'b0000 && en === 1'b1;
        @(posedge clk);
        #1;
        // A request raised once the flag has cleared keeps EN and the strobe
        if (cmp_en === 1'b1)
            ok = ok && en === 1'b1 && en_falls == falls;
        else
            ok = ok && en === 1'b0 && en_falls == falls + 1 && near(t_en_fall, $realtime - 1.0) &&
                 strobe_total == strobes;
        ok = ok && near(t_cmp_fall, edge_time);
        if (rst_n) begin
            order_samples = order_samples + 1;
            if (!ok) begin
                order_misses = order_misses + 1;
                $display("miss  %10.3f us  power-down order after the result at %0.3f us",
                         $realtime / 1000.0, edge_time / 1000.0);
            end
        end
    end

    // Nothing closes and the comparator stays silent while WAKE is low
    always @(posedge tg1 or posedge tg2 or posedge sk1 or posedge sk2 or posedge strobe)
        if (released) begin
            released_events = released_events + 1;
            $display("miss  %10.3f us  switch or STROBE rises with WAKE withdrawn", $realtime / 1000.0);
        end

    // =========================================================================
    // Request steps
    // =========================================================================

    task automatic align_wake(input bit before_edge);
        if (before_edge) begin
            @(negedge clk);
            #(HALF - WAKE_OFFSET);
        end else begin
            @(posedge clk);
            #(WAKE_OFFSET);
        end
    endtask

    task automatic raise_wake(input int cycles, input real start_mv);
        short_cycles   = cycles[5:0];
        advance_pair;
        pair_mv        = start_mv;
        strobe_count   = 0;
        gate_closed    = 1'b0;
        t_first_rise   = -1.0;
        t_first_strobe = -1.0;
        t_first_close  = -1.0;
        short_first    = -1.0;
        short_count    = 0;
        pulses_seen    = 0;
        pulses_above   = 0;
        pulses_below   = 0;
        clk_rises      = 0;
        strobe_rises   = 0;
        t_flag         = -1.0;
        gate_seen      = 1'b0;

        check(done === 1'b0 && timeout === 1'b0, "no stale DONE or TIMEOUT as WAKE rises");
        if (released)
            check(released_events == released_mark,
                  "no switch closes and no STROBE rises from the fall of WAKE to the next request");
        released = 1'b0;
        sleeping = 1'b0;
        counting = 1'b1;
        wake     = 1'b1;
        t_wake   = $realtime;
        #1;
        check(en === 1'b1, "EN follows WAKE at once");
        check(cmp_en === 1'b1, "CMP_EN rises with EN");
    endtask

    task automatic withdraw_wake;
        released_mark = released_events;
        released      = 1'b1;
        wake          = 1'b0;
    endtask

    task automatic wait_first_rise;
        while (t_first_rise < 0.0) begin
            @(posedge clk);
            #1;
        end
    endtask

    // Returns just after the falling edge at which DONE or TIMEOUT rises
    task automatic wait_result(input string name, input real limit);
        real deadline;
        int  falls;
        deadline        = $realtime + limit;
        switches_before = {tg1, tg2, sk1, sk2};
        falls           = en_falls;
        while (done !== 1'b1 && timeout !== 1'b1 && $realtime < deadline) begin
            switches_before = {tg1, tg2, sk1, sk2};
            falls           = en_falls;
            @(negedge clk);
            #1;
        end
        counting = 1'b0;
        if (done === 1'b1 || timeout === 1'b1) begin
            check(tg1 === 1'b1 && tg2 === 1'b1 && sk1 === 1'b0 && sk2 === 1'b0,
                  {name, ": both gates closed and both sink switches open at DONE or TIMEOUT"});
            check(cmp_en === 1'b0 && near(t_cmp_fall, t_flag),
                  {name, ": CMP_EN falls at the DONE or TIMEOUT edge"});
            check(en === 1'b1 && en_falls == falls,
                  {name, ": EN held high through the DONE or TIMEOUT edge"});
            check(strobe_rises == clk_rises && t_first_strobe == t_first_rise,
                  {name, ": STROBE follows every rising edge of CLK from WAKE to the result"});
        end else begin
            check(1'b0, {name, ": request ends in DONE or TIMEOUT"});
        end
    endtask

    // The closure after the result, from the edge after it to the fall of EN
    task automatic finish_order(input string name);
        int  strobes, falls;
        real rise_time;
        strobes = strobe_total;
        falls   = en_falls;
        @(posedge clk);
        #1;
        check(tg1 === 1'b1 && tg2 === 1'b1 && en === 1'b1,
              {name, ": gates closed and EN high at the rising edge after the result"});
        @(negedge clk);
        #1;
        check({tg1, tg2, sk1, sk2} === 4'b0000,
              {name, ": every switch open at the falling edge after the result"});
        check(en === 1'b1 && en_falls == falls, {name, ": EN high while the gates open"});
        @(posedge clk);
        rise_time = $realtime;
        #1;
        check(en === 1'b0 && en_falls == falls + 1 && near(t_en_fall, rise_time),
              {name, ": EN falls at the rising edge after the gates opened"});
        check(strobe_total == strobes, {name, ": no STROBE rise after the result"});
    endtask

    task automatic wait_finish(input string name, input real limit);
        wait_result(name, limit);
        if (done === 1'b1 || timeout === 1'b1) finish_order(name);
    endtask

    task automatic release_wake(input real delay);
        real deadline, expected;
        #(delay);
        withdraw_wake;
        t_release = $realtime;
        #1;
        check(cmp_en === 1'b0, "CMP_EN low once WAKE falls");
        // The gates closed at the result keep EN until the rising edge after they open
        check(en === (t_release < t_flag + PERIOD + HALF),
              "EN low once WAKE falls, unless the gates closed at the result are still opening");
        expected = next_rise(t_release) + HALF;
        deadline = expected + 3.0 * PERIOD;
        while ((done === 1'b1 || timeout === 1'b1) && $realtime < deadline) begin
            @(negedge clk);
            #1;
        end
        t_clear = $realtime - 1.0;
        check(near(t_clear, expected),
              "flag held until WAKE is seen low, cleared at the next falling edge");
        sleeping = 1'b1;
    endtask

    // Result time from the first rising edge after WAKE, in us
    task automatic check_result(input string name, input bit want_done,
                                input real from_rise_us, input int want_pulses);
        check(want_done ? done === 1'b1 : timeout === 1'b1,
              {name, want_done ? ": DONE" : ": TIMEOUT"});
        check(near(t_flag - t_first_rise, from_rise_us * 1000.0),
              $sformatf("%s: result %0.3f us after the first rising edge, %0.3f expected",
                        name, (t_flag - t_first_rise) / 1000.0, from_rise_us));
        if (want_pulses >= 0)
            check(pulses_seen == want_pulses,
                  $sformatf("%s: %0d pulses, %0d expected", name, pulses_seen, want_pulses));
    endtask

    // Pulses the pair model needs after the short phase
    function automatic int pulses_needed(input real start_mv, input int cycles);
        real left;
        left = start_mv * $exp(-cycles * PERIOD / TAU_SHORT);
        if (left < 0.0) left = -left;
        return left > WINDOW_MV ? $rtoi($ceil((left - WINDOW_MV) / step_mv)) : 0;
    endfunction

    // WAKE falls in each state of a request at SHORT_CYCLES 4 from 300 mV,
    // which has CHECK 5..15 us, SHORT 15..55 us, COMPARE 55..65 us, PULSE
    // 65..75 us, HOLD 75..85 us and DONE at 145 us, in both clock phases.
    // The last two fall just before an edge that would give DONE, from HOLD
    // at 145 us and, from 50 mV, from COMPARE at 65 us.
    function automatic real abort_offset(input int index);
        case (index)
            0: return 7.0;     1: return 12.0;
            2: return 27.0;    3: return 32.0;
            4: return 57.0;    5: return 62.0;
            6: return 67.0;    7: return 72.0;
            8: return 77.0;    9: return 82.0;
            10: return 142.0;
            default: return 62.0;
        endcase
    endfunction

    function automatic real abort_start_mv(input int index);
        return index == 11 ? 50.0 : 300.0;
    endfunction

    function automatic string abort_state(input int index);
        case (index)
            0, 1:    return "CHECK";
            2, 3:    return "SHORT";
            4, 5:    return "COMPARE";
            6, 7:    return "PULSE";
            8, 9:    return "HOLD";
            10:      return "HOLD, before an inside reading";
            default: return "COMPARE, before an inside reading";
        endcase
    endfunction

    // A whole request whose CHECK reads outside: 25 + 10 x cycles + 20 x pulses
    task automatic plain_request(input string name, input bit before_edge,
                                 input int cycles, input real start_mv);
        int want;
        want = pulses_needed(start_mv, cycles);
        banner(name);
        align_wake(before_edge);
        raise_wake(cycles, start_mv);
        wait_finish(name, (50.0 + 10.0 * cycles + 20.0 * want) * 1000.0);
        check(near(t_first_rise - t_wake, before_edge ? WAKE_OFFSET : PERIOD - WAKE_OFFSET),
              {name, ": WAKE placed as meant"});
        check_result(name, 1'b1, 25.0 + 10.0 * cycles + 20.0 * want, want);
        release_wake(500.0);
        #(2.0 * PERIOD);
    endtask

    // A request followed through the power-down order, with the switch set
    // of the comparison that gives the result
    task automatic order_request(input string name, input bit want_done, input int cycles,
                                 input real start_mv, input logic [3:0] ending);
        int want;
        want = want_done ? pulses_needed(start_mv, cycles) : 63;
        banner(name);
        align_wake(1'b1);
        raise_wake(cycles, start_mv);
        wait_result(name, (50.0 + 10.0 * cycles + 20.0 * want) * 1000.0);
        check_result(name, want_done, 25.0 + 10.0 * cycles + 20.0 * want, want);
        check(switches_before === ending,
              $sformatf("%s: switches %b before the result, %b expected", name, switches_before, ending));
        finish_order(name);
        release_wake(500.0);
        #(2.0 * PERIOD);
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    initial begin : watchdog
        #(BENCH_LIMIT);
        $display("stop  %10.3f us  watchdog, the bench did not finish", $realtime / 1000.0);
        $finish;
    end

    initial begin : cases
        real want;
        int  expected;

        clear_script;

        // ---------------------------------------------------------------------
        // Reset
        // ---------------------------------------------------------------------

        banner("reset from power-up");
        #100;
        rst_n = 1'b0;
        #1;
        for (int index = 0; index < 9; index++) begin
            check(outputs[index] === 1'b0, $sformatf("design output %0d low in reset", index));
            check(cosim_outputs[index] === 1'b0, $sformatf("wrapper output %0d low in reset", index));
        end

        #(1.3 * PERIOD);
        wake = 1'b1;
        #(2.0 * PERIOD);
        check(outputs === 9'h000 && cosim_outputs === 9'h000, "every output low in reset with WAKE high");
        wake = 1'b0;
        #(1.2 * PERIOD);
        rst_n = 1'b1;
        #(3.0 * PERIOD);
        check(outputs === 9'h000 && cosim_outputs === 9'h000, "every output low after reset");

        // ---------------------------------------------------------------------
        // Sleep
        // ---------------------------------------------------------------------

        banner("sleep, no strobe");
        sleeping = 1'b1;
        expected = strobe_samples;
        #(10.0 * PERIOD);
        check(strobe_samples == expected && strobe === 1'b0, "STROBE silent through 100 us of sleep");

        // ---------------------------------------------------------------------
        // R1: CHECK uses the second rising edge after WAKE
        // ---------------------------------------------------------------------

        for (int phase = 0; phase < 2; phase++) begin
            for (int variant = 0; variant < 2; variant++) begin
                string name, placement, reading;
                placement = phase == 0 ? "before" : "after";
                reading   = variant == 0 ? "outside" : "inside";
                name = $sformatf("R1 WAKE 0.2 us %s a rising edge, second edge %s",
                                 placement, reading);
                banner(name);
                clear_script;
                // A stale ABOVE from an earlier request
                above = 1'b1;
                below = 1'b0;
                if (variant == 0) begin
                    script[1] = INSIDE; script[2] = ABOVE; script[3] = INSIDE;
                end else begin
                    script[1] = ABOVE;  script[2] = INSIDE; script[3] = ABOVE;
                end
                align_wake(phase == 0);
                raise_wake(3, 0.0);
                wait_finish(name, 100.0e3);
                check(near(t_first_rise - t_wake, phase == 0 ? WAKE_OFFSET : PERIOD - WAKE_OFFSET),
                      {name, ": WAKE placed as meant"});
                check(near(t_first_close - t_first_rise, 15.0e3),
                      {name, ": gates close at the falling edge after the second rising edge"});
                check(near(short_first, variant == 0 ? 30.0e3 : 10.0e3),
                      $sformatf("%s: short phase %0.1f us", name, short_first / 1000.0));
                check_result(name, 1'b1, variant == 0 ? 55.0 : 35.0, 0);
                release_wake(500.0);
                #(2.0 * PERIOD);
            end
        end
        clear_script;

        // ---------------------------------------------------------------------
        // R2: inside at CHECK gives one short cycle and a new comparison
        // ---------------------------------------------------------------------

        banner("R2 pair inside at CHECK");
        align_wake(1'b1);
        raise_wake(26, 0.0);
        wait_finish("R2 inside", 100.0e3);
        check(short_count == 1 && near(short_first, PERIOD), "R2 inside: exactly one short cycle");
        check_result("R2 inside", 1'b1, 35.0, 0);
        release_wake(500.0);
        #(2.0 * PERIOD);

        banner("R2 pair beyond the preamplifier range, read inside until shorted");
        out_of_range = 1'b1;
        expected = pulses_needed(500.0, 1);
        align_wake(1'b0);
        raise_wake(26, 500.0);
        wait_finish("R2 out of range", 400.0e3);
        check(short_count == 1 && near(short_first, PERIOD), "R2 out of range: exactly one short cycle");
        check(near(t_first_close - t_first_rise, 15.0e3), "R2 out of range: gates close after CHECK");
        check_result("R2 out of range", 1'b1, 35.0 + 20.0 * expected, expected);
        release_wake(500.0);
        out_of_range = 1'b0;
        #(2.0 * PERIOD);

        // ---------------------------------------------------------------------
        // SHORT_CYCLES 0: no DONE before a gate has closed
        // ---------------------------------------------------------------------

        banner("SHORT_CYCLES 0, inside at the first COMPARE");
        script[2] = ABOVE;
        script[3] = INSIDE;
        align_wake(1'b1);
        raise_wake(0, 0.0);
        wait_finish("SHORT_CYCLES 0 inside", 100.0e3);
        check(near(t_first_close - t_first_rise, 25.0e3),
              "SHORT_CYCLES 0: first gate closes after the first COMPARE");
        check(short_count == 1 && near(short_first, PERIOD), "SHORT_CYCLES 0: one short cycle");
        check_result("SHORT_CYCLES 0 inside", 1'b1, 45.0, 0);
        release_wake(500.0);
        clear_script;
        #(2.0 * PERIOD);

        // ---------------------------------------------------------------------
        // R8: SHORT_CYCLES 0, 1 and 63 all finish
        // ---------------------------------------------------------------------

        plain_request("R8 SHORT_CYCLES 0", 1'b1, 0, 500.0);
        plain_request("R8 SHORT_CYCLES 1", 1'b0, 1, 500.0);
        plain_request("R8 SHORT_CYCLES 63", 1'b1, 63, 500.0);
        plain_request("R8 SHORT_CYCLES 63, one pulse", 1'b0, 63, 3000.0);

        banner("R8 SHORT_CYCLES 0, DONE on the 63rd pulse");
        align_wake(1'b1);
        raise_wake(0, -3800.0);
        wait_finish("63rd pulse", 1400.0e3);
        check(pulses_below == 63, "63 pulses below");
        check_result("63rd pulse", 1'b1, 25.0 + 20.0 * 63, 63);
        release_wake(500.0);
        #(2.0 * PERIOD);

        banner("R8 SHORT_CYCLES 0, TIMEOUT after 63 pulses");
        align_wake(1'b0);
        raise_wake(0, 4000.0);
        wait_finish("TIMEOUT at 0 cycles", 1400.0e3);
        check(pulses_above == 63, "63 pulses above");
        check_result("TIMEOUT at 0 cycles", 1'b0, 25.0 + 20.0 * 63, 63);
        release_wake(5500.0);
        #(2.0 * PERIOD);

        banner("R8 SHORT_CYCLES 63, comparator stuck above, TIMEOUT counts pulses");
        stuck_above = 1'b1;
        align_wake(1'b1);
        raise_wake(63, 0.0);
        wait_finish("TIMEOUT at 63 cycles", 2100.0e3);
        check_result("TIMEOUT at 63 cycles", 1'b0, 25.0 + 630.0 + 20.0 * 63, 63);
        release_wake(500.0);
        stuck_above = 1'b0;
        #(2.0 * PERIOD);

        // ---------------------------------------------------------------------
        // Pulse polarity and the top gate held through COMPARE
        // ---------------------------------------------------------------------

        plain_request("E1 above E2", 1'b1, 0, 200.0);
        check(pulses_above == 3 && pulses_below == 0, "E1 above E2: SK1 pulses only");

        plain_request("E2 above E1", 1'b0, 0, -200.0);
        check(pulses_below == 3 && pulses_above == 0, "E2 above E1: SK2 pulses only");

        banner("alternating pulses, 120 mV step");
        step_mv = 120.0;
        align_wake(1'b1);
        raise_wake(0, 50.0);
        wait_finish("alternating", 1400.0e3);
        check(pulses_above == 32 && pulses_below == 31, "alternating: 32 pulses above, 31 below");
        check_result("alternating", 1'b0, 25.0 + 20.0 * 63, 63);
        release_wake(500.0);
        step_mv = 60.0;
        #(2.0 * PERIOD);

        // ---------------------------------------------------------------------
        // R22: power-down order at DONE and TIMEOUT
        // ---------------------------------------------------------------------

        order_request("R22 DONE from COMPARE, inside after the short", 1'b1, 4, 50.0, 4'b0000);
        order_request("R22 DONE from HOLD, pulses above", 1'b1, 4, 300.0, 4'b0100);
        order_request("R22 DONE from HOLD, pulses below", 1'b1, 4, -300.0, 4'b1000);
        order_request("R22 TIMEOUT, 63 pulses above", 1'b0, 0, 4000.0, 4'b0100);
        order_request("R22 TIMEOUT, 63 pulses below", 1'b0, 0, -4000.0, 4'b1000);

        // WAKE withdrawn after DONE leaves the order as it is
        banner("R22 DONE from COMPARE, WAKE falls 0.5 us after DONE");
        align_wake(1'b1);
        raise_wake(4, 50.0);
        wait_result("R22 early release", 100.0e3);
        check_result("R22 early release", 1'b1, 65.0, 0);
        fork
            release_wake(500.0);
            finish_order("R22 early release");
        join
        #(2.0 * PERIOD);

        // ---------------------------------------------------------------------
        // A fall of WAKE in any state
        // ---------------------------------------------------------------------

        for (int index = 0; index < 12; index++) begin
            string name;
            int    quiet, falls;
            bit    closed;
            real   rise_time;
            name = $sformatf("WAKE falls %0.0f us after the first rising edge in %s",
                             abort_offset(index), abort_state(index));
            banner(name);
            align_wake(1'b1);
            raise_wake(4, abort_start_mv(index));
            wait_first_rise;
            wait_until(t_first_rise + abort_offset(index) * 1000.0);
            aborting = 1'b1;
            closed   = tg1 || tg2 || sk1 || sk2;
            falls    = en_falls;
            withdraw_wake;
            counting = 1'b0;
            #1;
            check(cmp_en === 1'b0, {name, ": CMP_EN low at once"});
            @(negedge clk);
            #1;
            check({tg1, tg2, sk1, sk2} === 4'b0000, {name, ": every switch open at the next falling edge"});
            @(posedge clk);
            rise_time = $realtime;
            #1;
            check(en === 1'b0, {name, ": EN low at the rising edge after the switches opened"});
            if (closed)
                check(en_falls == falls + 1 && near(t_en_fall, rise_time),
                      {name, ": EN held while a switch is closed, until that rising edge"});
            @(negedge clk);
            #1;
            quiet = 1;
            for (int edge_index = 0; edge_index < 4; edge_index++) begin
                if (tg1 || tg2 || sk1 || sk2 || done || timeout || en || cmp_en || strobe) quiet = 0;
                @(negedge clk);
                #1;
            end
            check(quiet == 1, {name, ": switches, flags, EN, CMP_EN and STROBE stay low"});
            aborting = 1'b0;
            sleeping = 1'b1;
            #(PERIOD);
            check(released_events == released_mark,
                  {name, ": no switch closes and no STROBE rises after WAKE fell"});
            plain_request({name, ", next request"}, index % 2 == 0, 0, 120.0);
        end

        // ---------------------------------------------------------------------
        // R7: back-to-back requests with the four-phase handshake
        // ---------------------------------------------------------------------

        banner("R7 first request");
        align_wake(1'b1);
        raise_wake(2, 300.0);
        expected = pulses_needed(300.0, 2);
        wait_result("R7 first", 200.0e3);
        check_result("R7 first", 1'b1, 25.0 + 20.0 + 20.0 * expected, expected);
        for (int index = 0; index < 6; index++) begin
            real gap, delay;
            string name;
            gap   = index % 3 == 0 ? 5.0e3 : index % 3 == 1 ? 12.0e3 : 30.0e3;
            delay = index < 3 ? 500.0 : 5500.0;
            name  = $sformatf("R7 gap %0.0f us, WAKE falls %0.1f us after DONE",
                              gap / 1000.0, delay / 1000.0);
            banner(name);
            release_wake(delay);
            // WAKE rises only once DONE and TIMEOUT are low
            wait_until(t_release + gap);
            wait_until(t_clear + 100.0);
            raise_wake(2, 300.0);
            wait_result(name, 200.0e3);
            want = next_rise(t_wake);
            check(near(t_first_rise, want), {name, ": first rising edge after WAKE"});
            check_result(name, 1'b1, 25.0 + 20.0 + 20.0 * expected, expected);
        end
        release_wake(500.0);
        #(2.0 * PERIOD);

        // ---------------------------------------------------------------------
        // Reset in mid-pulse
        // ---------------------------------------------------------------------

        banner("reset in mid-pulse");
        align_wake(1'b1);
        raise_wake(4, 300.0);
        wait_first_rise;
        wait_until(t_first_rise + 72.0e3);
        check(sk1 === 1'b1, "reset case: pulse under way");
        rst_n = 1'b0;
        #1;
        check((outputs & 9'b1_1011_1111) === 9'h000 && (cosim_outputs & 9'b1_1011_1111) === 9'h000,
              "reset in mid-pulse: every output but STROBE low at once");
        @(negedge clk);
        #1;
        check(outputs === 9'h000 && cosim_outputs === 9'h000, "reset in mid-pulse: STROBE low by the falling edge");
        counting = 1'b0;
        wake     = 1'b0;
        #(1.5 * PERIOD);
        rst_n    = 1'b1;
        sleeping = 1'b1;
        #(2.0 * PERIOD);
        plain_request("after reset, next request", 1'b0, 2, 300.0);

        // ---------------------------------------------------------------------
        // Monitor totals
        // ---------------------------------------------------------------------

        check(unknown_events == 0, "no unknown output after reset");
        check(cosim_samples > 0 && cosim_misses == 0, "wrapper matches the design");
        check(switch_samples > 0 && polarity_misses == 0, "pulse polarity, no shoot-through");
        check(hold_samples > 0 && hold_misses == 0, "top gate of each pulse held through COMPARE");
        check(width_samples > 0 && width_misses == 0, "every pulse exactly one period");
        check(align_samples > 0 && align_misses == 0, "switches move at falling edges only");
        check(en_samples > 0 && en_misses == 0, "EN equation, held while any switch is closed");
        check(cmp_samples > 0 && cmp_misses == 0, "CMP_EN equation");
        check(order_samples > 0 && order_misses == 0, "power-down order after every DONE and TIMEOUT");
        check(released_events == 0, "no switch closes and no STROBE rises while WAKE is low");
        check(strobe_samples > 0 && strobe_misses == 0, "STROBE only with CMP_EN");
        check(sleep_strobes == 0, "no STROBE edge in sleep");
        check(done_samples > 0 && done_misses == 0, "DONE only after a gate has closed");

        $display("sums  %0d checks, %0d failures, %0d unknowns", checks, failures, unknowns);
        $display("bench complete");
        $finish;
    end

endmodule
