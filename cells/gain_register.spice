* ======================================================================
* gain_register.spice  Gate-level gain register of kit standard cells
* ======================================================================
* Generated file, do not edit. Written by logic/netlist_to_spice.py
* (make register) from the final netlist of the OpenROAD flow
* (6_final.v), physical-only cells left out.
* RTL logic/gain_register.sv sha256 5112e63b100df4bae7c33afae60847b90eef38b1b758620e0a1ba8814a37f3f1
* Cells: 3 sky130_fd_sc_hd__clkbuf_1, 4 sky130_fd_sc_hd__dfrtp_1

.subckt gain_register vdd vss p1 reset_n gain3 gain2 gain1 gain0 code3 code2 code1 code0
Xclkbuf_0_p1 p1 vss vss vdd vdd clknet_0_p1 sky130_fd_sc_hd__clkbuf_1
Xclkbuf_1_0__f_p1 clknet_0_p1 vss vss vdd vdd clknet_1_0__leaf_p1 sky130_fd_sc_hd__clkbuf_1
Xclkbuf_1_1__f_p1 clknet_0_p1 vss vss vdd vdd clknet_1_1__leaf_p1 sky130_fd_sc_hd__clkbuf_1
Xcode_0__DFF_PN0 clknet_1_0__leaf_p1 gain0 reset_n vss vss vdd vdd code0 sky130_fd_sc_hd__dfrtp_1
Xcode_1__DFF_PN0 clknet_1_1__leaf_p1 gain1 reset_n vss vss vdd vdd code1 sky130_fd_sc_hd__dfrtp_1
Xcode_2__DFF_PN0 clknet_1_0__leaf_p1 gain2 reset_n vss vss vdd vdd code2 sky130_fd_sc_hd__dfrtp_1
Xcode_3__DFF_PN0 clknet_1_1__leaf_p1 gain3 reset_n vss vss vdd vdd code3 sky130_fd_sc_hd__dfrtp_1
.ends gain_register
