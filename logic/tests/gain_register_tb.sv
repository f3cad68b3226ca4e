// ======================================================================
// gain_register_tb.sv  Register against its reference model
// ======================================================================

`timescale 1ns / 1ps

module gain_register_tb;

    localparam int CYCLES  = 10000;
    localparam int PERIOD  = 1000;
    localparam int HIGH    = 600;
    localparam int NEAR    = 3;
    localparam int SETTLED = 20;

    int seed = 20261;

    logic       p1      = 1'b0;
    logic       reset_n;
    logic [3:0] gain    = 4'd0;
    logic [3:0] code;
    logic       park_sample;
    logic       park_amplify;
    logic       standby;
    logic       hold;

    logic [3:0] expected = 4'd0;
    int failures     = 0;
    int checks       = 0;
    int captures     = 0;
    int near_assert  = 0;
    int near_release = 0;

    // clk moves with p1, and pd stays low, so the stage never parks
    stage_control dut (.clk(p1), .p1, .reset_n, .pd(1'b0), .gain, .code,
                       .park_sample, .park_amplify, .standby, .hold);

    // ------------------------------------------------------------------
    // Random draws
    // ------------------------------------------------------------------

    function automatic int pick(int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // Events never fall on the rising edge itself, which would be a race
    // in a zero-delay simulation. One in two lands within NEAR ns of it.
    function automatic int event_time();
        case (pick(4))
            0:       return 1 + pick(NEAR);
            1:       return PERIOD - 1 - pick(NEAR);
            default: return 1 + pick(PERIOD - 1);
        endcase
    endfunction

    function automatic bit near_rise(int time_in_cycle);
        return time_in_cycle <= NEAR || time_in_cycle >= PERIOD - NEAR;
    endfunction

    // ------------------------------------------------------------------
    // Stimulus, reference model and check
    // ------------------------------------------------------------------

    // The code is checked after every event, SETTLED ns after p1 rises and
    // just before the next rise.

    initial begin
        int gain_time, next_gain, assert_time, release_time, now, next_time;
        int moments [6];

        // Asserted as an event, which the falling-edge flops need to clear
        // before the first falling edge
        reset_n = 1'b0;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            gain_time    = event_time();
            next_gain    = pick(16);
            assert_time  = pick(10) == 0 ? event_time() : -1;
            release_time = pick(3) == 0 ? event_time() : -1;
            if (cycle == 0)
                release_time = 100;
            if (release_time == assert_time)
                release_time = -1;
            moments = '{HIGH, gain_time, assert_time, release_time, SETTLED, PERIOD - 1};

            now = 0;
            for (int t = 0; t < PERIOD; t = next_time) begin
                #(t - now);
                now = t + 1;

                if (t == 0) begin
                    p1 = 1'b1;
                    if (reset_n) begin
                        expected = gain;
                        captures++;
                    end
                end
                if (t == HIGH)
                    p1 = 1'b0;
                if (t == gain_time)
                    gain = next_gain;
                if (t == assert_time) begin
                    near_assert += reset_n && near_rise(t);
                    reset_n  = 1'b0;
                    expected = 4'd0;
                end
                if (t == release_time) begin
                    near_release += !reset_n && near_rise(t);
                    reset_n = 1'b1;
                end

                #0.5;
                checks++;
                if (code !== expected || {park_sample, park_amplify, standby, hold} !== 4'b0) begin
                    failures++;
                    if (failures <= 10)
                        $display("mismatch at %0t ns: code %b, expected %b, park %b%b%b%b", $time,
                                 code, expected, park_sample, park_amplify, standby, hold);
                end
                #0.5;

                next_time = PERIOD;
                foreach (moments[i])
                    if (moments[i] > t && moments[i] < next_time)
                        next_time = moments[i];
            end
            #(PERIOD - now);
        end

        $display("cycles = %0d", CYCLES);
        $display("checks = %0d", checks);
        $display("captures = %0d", captures);
        $display("resets_near_rise = %0d asserted, %0d released", near_assert, near_release);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog in simulated time
    initial begin
        #(real'(CYCLES + 1) * PERIOD);
        $fatal(1, "bench did not finish");
    end

endmodule
