* ======================================================================
* next_stage.spice  Sampling input of the next stage, testbench load
* ======================================================================

* The next stage samples each output on a 1 pF kit MIM with bottom-plate
* sampling: its bottom-plate switch opens as strobe falls, and the
* transmission gate to the output opens 0.4 to 1 ns later, on strobe
* passed through two slow inverters. The sample is the voltage across the
* capacitor (hold minus bottom).
.subckt next_stage vdd vss outp outn strobe holdp holdn bottomp bottomn

* ----------------------------------------------------------------------
* Delayed gate drive for the transmission gates
* ----------------------------------------------------------------------
* With less delay, at ss_cold the gate's lvt NMOS turned off before the
* bottom-plate switch, on a signal-dependent edge, and the held samples
* carried 0.8 mV of third-order error at full scale.
xi1n s1 strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p s1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3p s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------
* Top-plate transmission gates, about 1 kOhm at tt
* ----------------------------------------------------------------------
xsnp holdp s2 outp vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xspp holdp s3 outp vdd sky130_fd_pr__pfet_01v8     w=16 l=0.15
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xsnn holdn s2 outn vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xspn holdn s3 outn vdd sky130_fd_pr__pfet_01v8     w=16 l=0.15
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* ----------------------------------------------------------------------
* Bottom-plate switches and 1 pF sampling capacitors
* ----------------------------------------------------------------------
* Once the bottom plate floats, the transmission gate's charge moves the
* hold and bottom nodes together, and the bottom node's own capacitance
* turns that level-dependent kick into held charge. At w = 8 um that gave
* 0.4% of gain and -67.5 dBc of HD3 at ss_hot, so the switch is kept at
* the least width that still settles 1 pF (about 2 kOhm at ss_cold).
xbp bottomp strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn bottomn strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp holdp bottomp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn holdn bottomn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends next_stage
