// ======================================================================
// gain_register.sv  Gain code taken at the start of sampling
// ======================================================================

module gain_register (
    input  logic       p1,
    input  logic       reset_n,
    input  logic [3:0] gain,
    output logic [3:0] code
);

    always_ff @(posedge p1 or negedge reset_n)
        if (!reset_n)
            code <= 4'd0;
        else
            code <= gain;

endmodule
