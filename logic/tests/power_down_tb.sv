// ======================================================================
// power_down_tb.sv  Power-down and register against a reference model
// ======================================================================

// Times are whole picoseconds, and every check falls half a picosecond
// after an event, so that it never races the event.
`timescale 1ps / 100fs

module power_down_tb;

    localparam longint PERIOD  = 1_000_000;
    localparam longint HIGH    = 600_000;
    localparam longint NS      = 1_000;
    localparam int     ROUNDS  = 2;
    localparam int     LONGEST = 6;
    localparam int     LIMIT   = 50_000;
    localparam int     OFFSETS = PERIOD / NS - 2 + 12;

    int seed = 40213;

    logic       clk = 1'b0;
    logic       reset_n;
    logic       pd   = 1'b0;
    logic [3:0] gain = 4'd0;
    logic [3:0] code;
    logic       park_sample;
    logic       park_amplify;
    logic       standby;
    logic       hold;

    // Phase generator, with each phase gated by its park signal
    wire p1 = clk & ~park_sample;
    wire p2 = ~clk & ~park_amplify;

    stage_control dut (.clk, .p1, .reset_n, .pd, .gain, .code,
                       .park_sample, .park_amplify, .standby, .hold);

    // ------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------

    logic       pd_taken         = 1'b0;
    logic       pd_synced        = 1'b0;
    logic       expected_sample  = 1'b0;
    logic       expected_amplify = 1'b0;
    logic       expected_late    = 1'b0;
    logic [3:0] expected_code    = 4'd0;

    realtime rise_time  = -1.0;
    realtime fall_time  = -1.0;
    realtime clear_time = -1.0;

    int cycles;
    int checks        = 0;
    int captures      = 0;
    int parked_rises  = 0;
    int entries       = 0;
    int exits         = 0;
    int resets        = 0;
    int resets_parked = 0;
    int cleared_phases = 0;

    int mismatches  = 0;
    int wrong_codes = 0;
    int runts       = 0;
    int glitches    = 0;

    // The stage takes pd as clk falls and parks p1 from the third falling
    // edge with pd high, and p2 one rising edge later. With pd low again,
    // standby ends at the second falling edge and p1 is released at the
    // third. hold stays up until the falling edge after p2 is released.
    task automatic rising_edge();
        if (reset_n) begin
            if (expected_sample) begin
                parked_rises++;
                entries += !expected_amplify;
            end else begin
                expected_code = gain;
                captures++;
            end
            expected_amplify = expected_sample;
        end
        rise_time = $realtime;
        clk = 1'b1;
    endtask

    task automatic falling_edge();
        if (reset_n) begin
            exits += expected_sample && expected_amplify && !pd_synced;
            expected_late   = expected_amplify;
            expected_sample = pd_synced;
            pd_synced       = pd_taken;
            pd_taken        = pd;
        end
        fall_time = $realtime;
        clk = 1'b0;
    endtask

    task automatic clear();
        resets++;
        resets_parked   += expected_sample || expected_amplify || expected_late;
        pd_taken         = 1'b0;
        pd_synced        = 1'b0;
        expected_sample  = 1'b0;
        expected_amplify = 1'b0;
        expected_late    = 1'b0;
        expected_code    = 4'd0;
        clear_time       = $realtime;
        reset_n          = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    function automatic bit on_edge();
        return $realtime == rise_time || $realtime == fall_time || $realtime == clear_time;
    endfunction

    function automatic void report(string what);
        if (mismatches + wrong_codes + runts + glitches <= 10)
            $display("%s at %0.3f ns", what, $realtime / NS);
    endfunction

    always @(clk, pd, reset_n, gain) begin
        #0.5;
        checks++;
        if ({park_sample, park_amplify, standby, hold} !==
            {expected_sample, expected_amplify, pd_synced & expected_amplify,
             expected_amplify | expected_late}) begin
            report($sformatf("state %b%b%b%b, expected %b%b%b%b", park_sample, park_amplify,
                             standby, hold, expected_sample, expected_amplify,
                             pd_synced & expected_amplify, expected_amplify | expected_late));
            mismatches++;
        end
        if (code !== expected_code) begin
            report($sformatf("code %b, expected %b", code, expected_code));
            wrong_codes++;
        end
    end

    // A phase must start on its own clock edge and last the whole phase.
    // A wake-up with the level unchanged is a pulse of zero width. A phase
    // released by reset mid-phase is counted apart, and must still end on
    // the clock edge.
    logic    p1_level = 1'bx, p2_level = 1'bx;
    realtime p1_start = -1.0, p2_start = -1.0;
    bit      p1_cleared, p2_cleared;

    always @(p1) begin
        if ($realtime > 0) begin
            if (p1 === p1_level || (p1 !== 1'b0 && p1 !== 1'b1)) begin
                report("p1 runt");
                runts++;
            end else if (p1) begin
                p1_start   = $realtime;
                p1_cleared = $realtime == clear_time;
                cleared_phases += p1_cleared;
                if (!p1_cleared && $realtime != rise_time) begin
                    report("p1 starts off its edge");
                    runts++;
                end
            end else if (p1_start >= 0 && (p1_cleared ? $realtime != fall_time
                                                      : $realtime - p1_start != HIGH)) begin
                report("p1 cut short");
                runts++;
            end
        end
        p1_level = p1;
    end

    always @(p2) begin
        if ($realtime > 0) begin
            if (p2 === p2_level || (p2 !== 1'b0 && p2 !== 1'b1)) begin
                report("p2 runt");
                runts++;
            end else if (p2) begin
                p2_start   = $realtime;
                p2_cleared = $realtime == clear_time;
                cleared_phases += p2_cleared;
                if (!p2_cleared && $realtime != fall_time) begin
                    report("p2 starts off its edge");
                    runts++;
                end
            end else if (p2_start >= 0 && (p2_cleared ? $realtime != rise_time
                                                      : $realtime - p2_start != PERIOD - HIGH)) begin
                report("p2 cut short");
                runts++;
            end
        end
        p2_level = p2;
    end

    // standby and hold may move once, and only on a clock edge or a clear
    logic    standby_level = 1'bx, hold_level = 1'bx;
    realtime standby_moved = -1.0, hold_moved = -1.0;

    always @(standby) begin
        if ($realtime > 0 && (standby === standby_level || $realtime == standby_moved || !on_edge())) begin
            report("standby glitch");
            glitches++;
        end
        standby_level = standby;
        standby_moved = $realtime;
    end

    always @(hold) begin
        if ($realtime > 0 && (hold === hold_level || $realtime == hold_moved || !on_edge())) begin
            report("hold glitch");
            glitches++;
        end
        hold_level = hold;
        hold_moved = $realtime;
    end

    // ------------------------------------------------------------------
    // Random draws and schedule
    // ------------------------------------------------------------------

    function automatic int pick(int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // Every whole nanosecond of the cycle but the two clock edges, then 1,
    // 10 and 100 ps either side of each edge
    function automatic longint offset(int index);
        longint distance;
        if (index < HIGH / NS - 1)
            return (index + 1) * NS;
        if (index < PERIOD / NS - 2)
            return (index + 2) * NS;
        distance = 10 ** ((index - (PERIOD / NS - 2)) / 4);
        case ((index - (PERIOD / NS - 2)) % 4)
            0:       return distance;
            1:       return PERIOD - distance;
            2:       return HIGH - distance;
            default: return HIGH + distance;
        endcase
    endfunction

    int order [OFFSETS];

    task automatic draw_order();
        int swap, j;
        foreach (order[i])
            order[i] = i;
        for (int i = OFFSETS - 1; i > 0; i--) begin
            j        = pick(i + 1);
            swap     = order[i];
            order[i] = order[j];
            order[j] = swap;
        end
    endtask

    // Whole cycles that a pulse or a gap spans, none in one draw of three
    function automatic int spread();
        return pick(3) == 0 ? 0 : 1 + pick(LONGEST);
    endfunction

    longint pd_times [$];

    // Every round puts one rise and one fall of pd on each offset, in a
    // random order, with pulses and gaps of a fraction of a cycle to
    // LONGEST cycles and more.
    task automatic build_schedule();
        int     rises [OFFSETS];
        longint cycle = 3;
        longint rise_at, fall_at;

        for (int round = 0; round < ROUNDS; round++) begin
            draw_order();
            foreach (order[i])
                rises[i] = order[i];
            draw_order();
            foreach (rises[i]) begin
                rise_at = cycle * PERIOD + offset(rises[i]);
                if (pd_times.size() > 0 && rise_at <= pd_times[$])
                    rise_at += PERIOD;
                fall_at = (rise_at / PERIOD + spread()) * PERIOD + offset(order[i]);
                if (fall_at <= rise_at)
                    fall_at += PERIOD;
                pd_times.push_back(rise_at);
                pd_times.push_back(fall_at);
                cycle = fall_at / PERIOD + spread();
            end
        end
        cycles = cycle + LONGEST + 3;
    endtask

    task automatic wait_until(longint moment);
        #(real'(moment) - $realtime);
    endtask

    // ------------------------------------------------------------------
    // Offsets and pulse lengths as run
    // ------------------------------------------------------------------

    int     rise_hits [PERIOD / NS];
    int     fall_hits [PERIOD / NS];
    int     near_rises   = 0;
    int     near_falls   = 0;
    int     short_pulses = 0;
    int     long_pulses  = 0;
    longint pd_rose;

    task automatic note_toggle(longint moment);
        longint offset = moment % PERIOD;
        if (pd) begin
            pd_rose = moment;
            if (offset % NS == 0)
                rise_hits[offset / NS]++;
            else
                near_rises++;
        end else begin
            short_pulses += moment - pd_rose < PERIOD;
            long_pulses  += moment - pd_rose > 3 * PERIOD;
            if (offset % NS == 0)
                fall_hits[offset / NS]++;
            else
                near_falls++;
        end
    endtask

    function automatic int covered(bit rising);
        int count = 0;
        for (int ns = 1; ns < PERIOD / NS; ns++)
            count += (rising ? rise_hits[ns] : fall_hits[ns]) > 0 && ns * NS != HIGH;
        return count;
    endfunction

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------

    // The first rising edge is at 1 us. Reset is released at 100 ns and
    // asserted again in about one cycle in forty, at any point of the
    // clock, for 1 ns to 2.5 us.
    initial begin
        build_schedule();
        if (cycles >= LIMIT)
            $fatal(1, "schedule of %0d cycles is longer than the watchdog", cycles);

        fork
            begin : clock
                for (longint cycle = 1; cycle <= cycles; cycle++) begin
                    wait_until(cycle * PERIOD);
                    rising_edge();
                    wait_until(cycle * PERIOD + HIGH);
                    falling_edge();
                end
                wait_until((cycles + 1) * PERIOD);
            end

            begin : power_down_pin
                foreach (pd_times[i]) begin
                    wait_until(pd_times[i]);
                    pd = !pd;
                    note_toggle(pd_times[i]);
                end
            end

            begin : gain_pins
                longint offset;
                for (longint cycle = 0; cycle < cycles; cycle++) begin
                    case (pick(4))
                        0:       offset = HIGH + (1 + pick(3)) * NS;
                        1:       offset = PERIOD - (1 + pick(3)) * NS;
                        default: offset = HIGH + (1 + pick(399)) * NS;
                    endcase
                    wait_until(cycle * PERIOD + offset);
                    gain = pick(16);
                end
            end

            begin : reset_pin
                longint assert_at, release_at;
                clear();
                wait_until(100 * NS);
                reset_n = 1'b1;
                for (longint cycle = 1; cycle < cycles - 3; cycle++) begin
                    if (pick(40) != 0)
                        continue;
                    assert_at = cycle * PERIOD + (pick(2) == 0 ? (1 + pick(999)) * NS : 1 + pick(PERIOD - 1));
                    if (assert_at % PERIOD == 0 || assert_at % PERIOD == HIGH || assert_at <= $realtime)
                        continue;
                    wait_until(assert_at);
                    clear();
                    release_at = assert_at + (1 + pick(2500)) * NS;
                    if (release_at % PERIOD == 0 || release_at % PERIOD == HIGH)
                        release_at += NS;
                    wait_until(release_at);
                    reset_n = 1'b1;
                end
            end
        join

        $display("cycles = %0d", cycles);
        $display("checks = %0d", checks);
        $display("captures = %0d", captures);
        $display("parked_rises = %0d", parked_rises);
        $display("entries = %0d", entries);
        $display("exits = %0d", exits);
        $display("pd_rise_offsets = %0d", covered(1'b1));
        $display("pd_fall_offsets = %0d", covered(1'b0));
        $display("pd_rises_near_edge = %0d", near_rises);
        $display("pd_falls_near_edge = %0d", near_falls);
        $display("short_pulses = %0d", short_pulses);
        $display("long_pulses = %0d", long_pulses);
        $display("resets = %0d", resets);
        $display("resets_parked = %0d", resets_parked);
        $display("phases_released_by_reset = %0d", cleared_phases);
        $display("state_mismatches = %0d", mismatches);
        $display("wrong_codes = %0d", wrong_codes);
        $display("runts = %0d", runts);
        $display("glitches = %0d", glitches);
        $display("failures = %0d", mismatches + wrong_codes + runts + glitches);
        $finish;
    end

    // Watchdog in simulated time
    initial begin
        #(real'(LIMIT) * PERIOD);
        $fatal(1, "bench did not finish");
    end

endmodule
