// ======================================================================
// register_small.v  Two-bit register in the flow's netlist form
// ======================================================================

module small_register (clock,
    reset_n,
    code,
    gain);
 input clock;
 input reset_n;
 output [1:0] code;
 input [1:0] gain;

 wire net1;
 wire net2;
 wire [1:0] held;

 sky130_fd_sc_hd__buf_2 input1 (.A(gain[0]),
    .X(net1));
 sky130_fd_sc_hd__buf_2 input2 (.A(gain[1]),
    .X(net2));
 sky130_fd_sc_hd__dfrtp_1 \code[0]$_DFF_PN0_  (.D(net1),
    .Q(held[0]),
    .RESET_B(reset_n),
    .CLK(clock));
 sky130_fd_sc_hd__dfrbp_1 \code[1]$_DFF_PN0_  (.D(net2),
    .Q(held[1]),
    .Q_N(),
    .RESET_B(reset_n),
    .CLK(clock));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_3 ();
 sky130_fd_sc_hd__buf_2 output3 (.A(held[0]),
    .X(code[0]));
 sky130_fd_sc_hd__buf_2 output4 (.A(held[1]),
    .X(code[1]));
endmodule
