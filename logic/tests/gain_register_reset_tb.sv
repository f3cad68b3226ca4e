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
    logic [3:0] code;

    int unknown  = 0;
    int checks   = 0;
    int power_up = 0;

    gain_register dut (.p1, .reset_n, .gain, .code);

    task automatic count_unknown();
        checks++;
        foreach (code[i])
            if (code[i] === 1'bx || code[i] === 1'bz) begin
                unknown++;
                $display("unknown code[%0d] = %b at %0t ns", i, code[i], $time);
            end
    endtask

    initial begin
        // Power-up, with the flops still unknown
        #1;
        foreach (code[i])
            power_up += code[i] === 1'bx;

        // Reset asserted, then the clock runs during and after it
        #9;
        reset_n = 1'b0;
        p1      = 1'b0;
        gain    = $unsigned($random(seed)) % 16;
        #40;
        p1 = 1'b1;
        #50;
        count_unknown();
        #10;
        reset_n = 1'b1;
        #(HIGH - 60);
        p1 = 1'b0;
        #(PERIOD - HIGH - 200);

        // Later clocks, with a new code in every amplify phase
        for (int clock = 0; clock < CLOCKS; clock++) begin
            gain = $unsigned($random(seed)) % 16;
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
