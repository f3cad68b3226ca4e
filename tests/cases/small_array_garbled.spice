* small_array with a parameter that has no value (X3)
.subckt small_array vdd vss inp sump bottomp p1 p1b
+ outp
X0 bottomp p1 inp vss sky130_fd_pr__nfet_01v8_lvt ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X1 inp p1 bottomp vss sky130_fd_pr__nfet_01v8_lvt ad=0.93 pd=6.62 as=0.495 ps=3.33 w=3 l=0.15
X2 bottomp p1 inp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.495 pd=3.33 as=0.93 ps=6.62 w=3 l=0.15
X3 bottomp p1 inp vss sky130_fd_pr__nfet_01v8_lvt ad=0.165 pd=1.33 as=0.165 ps w=1 l=0.15
X4 bottomp p1b inp vdd sky130_fd_pr__pfet_01v8 ad=0.7425 pd=4.83 as=0.7425 ps=4.83 w=4.5 l=0.15
X5 sump bottomp sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09
X6 sump bottomp sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09
X7 bottomp sump sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09
C0 sump vss 6.5e-14
C1 bottomp sump 5.6e-16
C2 vss sump 1.5f
.ends small_array
