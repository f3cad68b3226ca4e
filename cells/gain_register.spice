* ======================================================================
* gain_register.spice  Gate-level gain register of kit standard cells
* ======================================================================
* Generated file, do not edit. Written by logic/netlist_to_spice.py
* (make register) from the final netlist of the OpenROAD flow
* (6_final.v), physical-only cells left out.
* RTL logic/gain_register.sv sha256 5112e63b100df4bae7c33afae60847b90eef38b1b758620e0a1ba8814a37f3f1
* Cells: 9 sky130_fd_sc_hd__buf_2, 3 sky130_fd_sc_hd__clkbuf_8, 4 sky130_fd_sc_hd__dfrtp_1

.subckt gain_register vdd vss p1 reset_n gain3 gain2 gain1 gain0 code3 code2 code1 code0
Xclkbuf_0_p1 p1 vss vss vdd vdd clknet_0_p1 sky130_fd_sc_hd__clkbuf_8
Xclkbuf_1_0__f_p1 clknet_0_p1 vss vss vdd vdd clknet_1_0__leaf_p1 sky130_fd_sc_hd__clkbuf_8
Xclkbuf_1_1__f_p1 clknet_0_p1 vss vss vdd vdd clknet_1_1__leaf_p1 sky130_fd_sc_hd__clkbuf_8
Xcode_0__DFF_PN0 clknet_1_0__leaf_p1 net1 net5 vss vss vdd vdd net6 sky130_fd_sc_hd__dfrtp_1
Xcode_1__DFF_PN0 clknet_1_1__leaf_p1 net2 net5 vss vss vdd vdd net7 sky130_fd_sc_hd__dfrtp_1
Xcode_2__DFF_PN0 clknet_1_0__leaf_p1 net3 net5 vss vss vdd vdd net8 sky130_fd_sc_hd__dfrtp_1
Xcode_3__DFF_PN0 clknet_1_1__leaf_p1 net4 net5 vss vss vdd vdd net9 sky130_fd_sc_hd__dfrtp_1
Xinput1 gain0 vss vss vdd vdd net1 sky130_fd_sc_hd__buf_2
Xinput2 gain1 vss vss vdd vdd net2 sky130_fd_sc_hd__buf_2
Xinput3 gain2 vss vss vdd vdd net3 sky130_fd_sc_hd__buf_2
Xinput4 gain3 vss vss vdd vdd net4 sky130_fd_sc_hd__buf_2
Xinput5 reset_n vss vss vdd vdd net5 sky130_fd_sc_hd__buf_2
Xoutput6 net6 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xoutput7 net7 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xoutput8 net8 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xoutput9 net9 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
.ends gain_register
