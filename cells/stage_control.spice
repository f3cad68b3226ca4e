* ======================================================================
* stage_control.spice  Gate-level stage_control of kit standard cells
* ======================================================================
* Generated file, do not edit. Written by logic/netlist_to_spice.py
* (make register) from the final netlist of the OpenROAD flow
* (6_final.v), physical-only cells left out.
* RTL logic/gain_register.sv sha256 5112e63b100df4bae7c33afae60847b90eef38b1b758620e0a1ba8814a37f3f1
* RTL logic/power_down.sv sha256 09e49fccf1b9b45071ffdfe44a10c6ddab48b7ab2249357860d78567d6f22fe4
* RTL logic/stage_control.sv sha256 111af56cdb4489d9a5666c70fbeda42841e1a4a6d6041a82f2ca7a9a6ba8724c
* Cells: 1 sky130_fd_sc_hd__and2_2, 6 sky130_fd_sc_hd__clkbuf_1, 2 sky130_fd_sc_hd__clkbuf_2, 4 sky130_fd_sc_hd__dfrtn_1, 5 sky130_fd_sc_hd__dfrtp_1, 1 sky130_fd_sc_hd__or2_1

.subckt stage_control vdd vss clk p1 reset_n pd gain3 gain2 gain1 gain0 code3 code2 code1 code0 park_sample park_amplify standby hold
Xn_0 park_amplify control_parked_late vss vss vdd vdd hold sky130_fd_sc_hd__or2_1
Xn_1 park_amplify control_pd_sync vss vss vdd vdd standby sky130_fd_sc_hd__and2_2
Xclkbuf_0_clk clk vss vss vdd vdd clknet_0_clk sky130_fd_sc_hd__clkbuf_1
Xclkbuf_0_p1 p1 vss vss vdd vdd clknet_0_p1 sky130_fd_sc_hd__clkbuf_1
Xclkbuf_1_0__f_clk clknet_0_clk vss vss vdd vdd clknet_1_0__leaf_clk sky130_fd_sc_hd__clkbuf_1
Xclkbuf_1_0__f_p1 clknet_0_p1 vss vss vdd vdd clknet_1_0__leaf_p1 sky130_fd_sc_hd__clkbuf_1
Xclkbuf_1_1__f_clk clknet_0_clk vss vss vdd vdd clknet_1_1__leaf_clk sky130_fd_sc_hd__clkbuf_1
Xclkbuf_1_1__f_p1 clknet_0_p1 vss vss vdd vdd clknet_1_1__leaf_p1 sky130_fd_sc_hd__clkbuf_1
Xcontrol_park_amplify__DFF_PN0 clknet_1_1__leaf_clk park_sample reset_n vss vss vdd vdd park_amplify sky130_fd_sc_hd__dfrtp_1
Xcontrol_park_sample__DFF_NN0 clknet_1_1__leaf_clk net2 reset_n vss vss vdd vdd park_sample sky130_fd_sc_hd__dfrtn_1
Xcontrol_parked_late__DFF_NN0 clknet_1_1__leaf_clk park_amplify reset_n vss vss vdd vdd control_parked_late sky130_fd_sc_hd__dfrtn_1
Xcontrol_pd_meta__DFF_NN0 clknet_1_0__leaf_clk pd reset_n vss vss vdd vdd control_pd_meta sky130_fd_sc_hd__dfrtn_1
Xcontrol_pd_sync__DFF_NN0 clknet_1_0__leaf_clk net1 reset_n vss vss vdd vdd control_pd_sync sky130_fd_sc_hd__dfrtn_1
Xhold1 control_pd_meta vss vss vdd vdd net1 sky130_fd_sc_hd__clkbuf_2
Xhold2 control_pd_sync vss vss vdd vdd net2 sky130_fd_sc_hd__clkbuf_2
Xregister_code_0__DFF_PN0 clknet_1_1__leaf_p1 gain0 reset_n vss vss vdd vdd code0 sky130_fd_sc_hd__dfrtp_1
Xregister_code_1__DFF_PN0 clknet_1_0__leaf_p1 gain1 reset_n vss vss vdd vdd code1 sky130_fd_sc_hd__dfrtp_1
Xregister_code_2__DFF_PN0 clknet_1_1__leaf_p1 gain2 reset_n vss vss vdd vdd code2 sky130_fd_sc_hd__dfrtp_1
Xregister_code_3__DFF_PN0 clknet_1_0__leaf_p1 gain3 reset_n vss vss vdd vdd code3 sky130_fd_sc_hd__dfrtp_1
.ends stage_control
