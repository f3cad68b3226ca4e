* ======================================================================
* ota.spice  PMOS-input folded-cascode fully differential OTA
* ======================================================================

.subckt ota vdd vss sump sumn outp outn vbp vbpc vbnc vbn vcmfb

* ----------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------

* tail 26 uA, 1 uA a unit like the bias branches
XM0  tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=1   m=26 mult=26 ad=0.58 as=0.58 pd=4.58  ps=4.58

* weak inversion for gm/Id near 14 at ss_hot, 0.1 pF a side at the summing node
XM1  foldp sump  tail  tail  sky130_fd_pr__pfet_01v8     w=5   l=0.5 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2  foldn sumn  tail  tail  sky130_fd_pr__pfet_01v8     w=5   l=0.5 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------
* PMOS loads
* ----------------------------------------------------------------------

* 13 uA a side, half the tail, so that slewing does not cut off a cascode
XM3  loadp vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=1   m=13 mult=13 ad=0.58 as=0.58 pd=4.58  ps=4.58
XM4  loadn vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=1   m=13 mult=13 ad=0.58 as=0.58 pd=4.58  ps=4.58
XM5  outp  vbpc  loadp vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.5 m=13 mult=13 ad=0.58 as=0.58 pd=4.58  ps=4.58
XM6  outn  vbpc  loadn vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.5 m=13 mult=13 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ----------------------------------------------------------------------
* NMOS cascodes and sinks
* ----------------------------------------------------------------------

XM7  outp  vbnc  foldp vss   sky130_fd_pr__nfet_01v8     w=4   l=1   m=13 mult=13 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM8  outn  vbnc  foldn vss   sky130_fd_pr__nfet_01v8     w=4   l=1   m=13 mult=13 ad=1.16 as=1.16 pd=8.58  ps=8.58

* The sinks run in strong inversion (gm/Id near 7 at 85 C), because their
* noise current adds to the input pair's at the folding node. They are
* lvt so that vbn and vbncm stay near 0.7 V at ss_cold, where the CMFB's
* minimum-size gate-side switches still pass vbncm quickly.

* fixed part 13 uA a side
XM9  foldp vbn   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=6   m=13 mult=13 ad=0.29 as=0.29 pd=2.58  ps=2.58
XM10 foldn vbn   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=6   m=13 mult=13 ad=0.29 as=0.29 pd=2.58  ps=2.58

* common-mode part 13 uA a side, half the sink, to keep enough gm on vcmfb
XM11 foldp vcmfb vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=6   m=13 mult=13 ad=0.29 as=0.29 pd=2.58  ps=2.58
XM12 foldn vcmfb vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=6   m=13 mult=13 ad=0.29 as=0.29 pd=2.58  ps=2.58

.ends ota
