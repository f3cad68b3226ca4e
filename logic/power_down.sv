// ======================================================================
// power_down.sv  Power-down request timed to the clock edges
// ======================================================================

module power_down (
    input  logic clk,
    input  logic reset_n,
    input  logic pd,
    output logic park_sample,
    output logic park_amplify,
    output logic standby,
    output logic hold
);

    logic pd_meta;
    logic pd_sync;
    logic parked_late;

    // Synchronizer on the falling edge, so that park_sample moves at the
    // start of the amplify phase and has the whole phase to settle before
    // it gates the next rise of p1. On the way out, standby falls with
    // pd_sync and p1 stays parked for one more falling edge, because the
    // bias network takes more than a microsecond to restart from
    // power-down and the first sampling phase presets the common-mode
    // loop from it.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            pd_meta     <= 1'b0;
            pd_sync     <= 1'b0;
            park_sample <= 1'b0;
        end else begin
            pd_meta     <= pd;
            pd_sync     <= pd_meta;
            park_sample <= pd_sync;
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            park_amplify <= 1'b0;
        else
            park_amplify <= park_sample;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            parked_late <= 1'b0;
        else
            parked_late <= park_amplify;

    // Each gate has one input from a rising-edge flop and one from a
    // falling-edge flop, so its inputs never move together and it cannot
    // glitch.
    assign standby = pd_sync & park_amplify;
    assign hold    = park_amplify | parked_late;

endmodule
