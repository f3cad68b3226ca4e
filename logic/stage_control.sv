// ======================================================================
// stage_control.sv  Gain register and power-down of the stage
// ======================================================================

module stage_control (
    input  logic       clk,
    input  logic       p1,
    input  logic       reset_n,
    input  logic       pd,
    input  logic [3:0] gain,
    output logic [3:0] code,
    output logic       park_sample,
    output logic       park_amplify,
    output logic       standby,
    output logic       hold
);

    gain_register register (
        .p1,
        .reset_n,
        .gain,
        .code
    );

    power_down control (
        .clk,
        .reset_n,
        .pd,
        .park_sample,
        .park_amplify,
        .standby,
        .hold
    );

endmodule
