// ======================================================================
// gain_register_reset_tb.sv  Known code after reset from power-up
// ======================================================================

`timescale 1ns / 1ps

module gain_register_reset_tb;

    localparam int CLOCKS  = 16;
    localparam int PERIOD  = 1000;
    localparam int HIGH    = 600;
    localparam int SETTLED = 20;

    int seed = 7;

    // Every input is undriven at power-up, as before the supply settles.
    logic       p1      = 1'bx;
    logic       reset_n = 1'bx;
    logic [3:0] gain    = 4'bxxxx;
    logic       pd      = 1'bx;
    logic [3:0] code;
    logic       park_sample;
    logic       park_amplify;
    logic       standby;
    logic       hold;
    wire  [7:0] outputs = {code, park_sample, park_amplify, standby, hold};

    int unknown  = 0;
    int checks   = 0;
    int power_up = 0;

    // clk moves with p1
    stage_control dut (.clk(p1), .p1, .reset_n, .pd, .gain, .code,
                       .park_sample, .park_amplify, .standby, .hold);

    task automatic count_unknown();
        checks++;
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown++;
                $display("unknown output bit %0d = %b at %0t ns", i, outputs[i], $time);
            end
    endtask

    initial begin
        // Power-up, with the flops still unknown
        #1;
        foreach (outputs[i])
            power_up += outputs[i] === 1'bx;

        // Reset asserted, then the clock runs during and after it
        #9;
        reset_n = 1'b0;
        p1      = 1'b0;
        gain    = $unsigned($random(seed)) % 16;
        pd      = $random(seed);
        #40;
        p1 = 1'b1;
        #50;
        count_unknown();
        #10;
        reset_n = 1'b1;
        #(HIGH - 60);
        p1 = 1'b0;
        #(PERIOD - HIGH - 200);

        // Later clocks, with a new code and pd in every amplify phase
        for (int clock = 0; clock < CLOCKS; clock++) begin
            gain = $unsigned($random(seed)) % 16;
            pd   = $random(seed);
            #200;
            p1 = 1'b1;
            #SETTLED;
            count_unknown();
            #(HIGH - SETTLED);
            p1 = 1'b0;
            #(PERIOD - HIGH - 200);
        end

        $display("power_up_unknown = %0d", power_up);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
