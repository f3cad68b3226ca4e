* ======================================================================
* ota.spice  PMOS-input folded-cascode fully differential OTA
* ======================================================================

.subckt ota vdd vss sump sumn outp outn vbp vbpc vbnc vbn vcmfb

* ----------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------

* Tail 28 uA, 1 uA a unit like the bias branches. The PMOS units are
* 4/2 um rather than 2/1 um, because their mismatch against the sinks is
* taken up by vcmfb and lands on the output common mode one for one.
XM0  tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2   m=28 mult=28 ad=1.16 as=1.16 pd=8.58  ps=8.58

* weak inversion for gm/Id near 14 at ss_hot, 0.1 pF a side at the summing node
XM1  foldp sump  tail  tail  sky130_fd_pr__pfet_01v8     w=5   l=0.5 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2  foldn sumn  tail  tail  sky130_fd_pr__pfet_01v8     w=5   l=0.5 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------
* PMOS loads
* ----------------------------------------------------------------------

* 14 uA a side, half the tail, so that slewing does not cut off a cascode
XM3  loadp vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2   m=14 mult=14 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM4  loadn vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2   m=14 mult=14 ad=1.16 as=1.16 pd=8.58  ps=8.58

* L = 1 um keeps the output resistance up at the top of the swing at
* ss_hot and 1.62 V, where 0.5 um cost 3 dB of gain
XM5  outp  vbpc  loadp vdd   sky130_fd_pr__pfet_01v8     w=4   l=1   m=14 mult=14 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM6  outn  vbpc  loadn vdd   sky130_fd_pr__pfet_01v8     w=4   l=1   m=14 mult=14 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ----------------------------------------------------------------------
* NMOS cascodes and sinks
* ----------------------------------------------------------------------

* Kept at 4/1, because its gate capacitance on the folding node lifts
* its own noise at high frequency (6/1.5 added 6 uV at ff_hot)
XM7  outp  vbnc  foldp vss   sky130_fd_pr__nfet_01v8     w=4   l=1   m=14 mult=14 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM8  outn  vbnc  foldn vss   sky130_fd_pr__nfet_01v8     w=4   l=1   m=14 mult=14 ad=1.16 as=1.16 pd=8.58  ps=8.58

* The sinks run in strong inversion (gm/Id near 7 at 85 C), because their
* noise current adds to the input pair's at the folding node. They are
* lvt so that vbn and vbncm stay near 0.7 V at ss_cold, where the CMFB's
* minimum-size gate-side switches still pass vbncm quickly.

* fixed part 2 uA a side, which keeps the folding nodes biased while
* vcmfb comes up from 0 V
XM9  foldp vbn   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=6   m=2  mult=2  ad=0.29 as=0.29 pd=2.58  ps=2.58
XM10 foldn vbn   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=6   m=2  mult=2  ad=0.29 as=0.29 pd=2.58  ps=2.58

* common-mode part 26 uA a side. The output common-mode error is the
* current error of the PMOS devices over the gm on vcmfb, so nearly all
* of the sink sits here. The CMFB's loop gain stays as it was, because
* the gate capacitance on vcmfb grows with the gm.
XM11 foldp vcmfb vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=6   m=26 mult=26 ad=0.29 as=0.29 pd=2.58  ps=2.58
XM12 foldn vcmfb vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=6   m=26 mult=26 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------
* Output load
* ----------------------------------------------------------------------

* The sampled amplifier noise goes as kT over the output load, so 0.2 pF
* a side is added where the settling time allows it (2 dB of noise at
* ff_hot, 10% on the time constant).
XCLP outp  vss                  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=20 mult=20
XCLN outn  vss                  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=20 mult=20

.ends ota
