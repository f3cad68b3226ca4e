* temporary hand netlist for analog work, replaced by the flow's

.subckt gain_register vdd vss p1 reset_n gain3 gain2 gain1 gain0 code3 code2 code1 code0
Xclkbuf_0_p1 p1 vss vss vdd vdd clknet_0_p1 sky130_fd_sc_hd__clkbuf_1
Xclkbuf_1_0__f_p1 clknet_0_p1 vss vss vdd vdd clknet_1_0__leaf_p1 sky130_fd_sc_hd__clkbuf_1
Xclkbuf_1_1__f_p1 clknet_0_p1 vss vss vdd vdd clknet_1_1__leaf_p1 sky130_fd_sc_hd__clkbuf_1
Xcode_0__DFF_PN0 clknet_1_0__leaf_p1 gain0 reset_n vss vss vdd vdd code0 sky130_fd_sc_hd__dfrtp_1
Xcode_1__DFF_PN0 clknet_1_1__leaf_p1 gain1 reset_n vss vss vdd vdd code1 sky130_fd_sc_hd__dfrtp_1
Xcode_2__DFF_PN0 clknet_1_0__leaf_p1 gain2 reset_n vss vss vdd vdd code2 sky130_fd_sc_hd__dfrtp_1
Xcode_3__DFF_PN0 clknet_1_1__leaf_p1 gain3 reset_n vss vss vdd vdd code3 sky130_fd_sc_hd__dfrtp_1
.ends gain_register
.subckt stage_control vdd vss clk p1 reset_n pd gain3 gain2 gain1 gain0 code3 code2 code1 code0
+ park_sample park_amplify standby hold
xreg vdd vss p1 reset_n gain3 gain2 gain1 gain0 code3 code2 code1 code0 gain_register
xf1 clk pd reset_n vss vss vdd vdd meta sky130_fd_sc_hd__dfrtn_1
xf2 clk meta reset_n vss vss vdd vdd pdsync sky130_fd_sc_hd__dfrtn_1
xf3 clk pdsync reset_n vss vss vdd vdd wait1 sky130_fd_sc_hd__dfrtn_1
xo1 pdsync wait1 vss vss vdd vdd parknext sky130_fd_sc_hd__or2_1
xf4 clk parknext reset_n vss vss vdd vdd park_sample sky130_fd_sc_hd__dfrtn_1
xf5 clk park_sample reset_n vss vss vdd vdd park_amplify sky130_fd_sc_hd__dfrtp_1
xf6 clk park_amplify reset_n vss vss vdd vdd late sky130_fd_sc_hd__dfrtn_1
xa pdsync park_amplify vss vss vdd vdd standby sky130_fd_sc_hd__and2_1
xo2 park_amplify late vss vss vdd vdd hold sky130_fd_sc_hd__or2_1
.ends
