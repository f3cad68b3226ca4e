* ======================================================================
* bias.spice  Wide-swing cascode biases and summing-node reference
* ======================================================================

.subckt bias vdd vss ibias vbp vbpc vbnc vbn vbncm vcmtop standby

* ----------------------------------------------------------------------
* NMOS reference
* ----------------------------------------------------------------------

* 5 uA bench current, 1 uA a unit, lvt as in the OTA sinks
XN1  ibias  vbnc   nref   vss  sky130_fd_pr__nfet_01v8     w=4    l=1   m=5 mult=5 ad=1.16   as=1.16   pd=8.58 ps=8.58
XN2  nref   ibias  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=6   m=5 mult=5 ad=0.29   as=0.29   pd=2.58 ps=2.58

* vbn and vbncm are separately filtered copies of the reference gate, so
* that the refresh capacitors of the CMFB do not kick the OTA sinks
XR1  ibias  vbn    vss         sky130_fd_pr__res_high_po      w=0.35 l=20
XR2  ibias  vbncm  vss         sky130_fd_pr__res_high_po      w=0.35 l=20
XC1  vbn    vss                sky130_fd_pr__cap_mim_m3_1     w=2.09 l=2.09 m=20 mult=20
XC2  vbncm  vss                sky130_fd_pr__cap_mim_m3_1     w=2.09 l=2.09 m=20 mult=20

* ----------------------------------------------------------------------
* PMOS reference
* ----------------------------------------------------------------------

* XN4 and XP1 set vbp, and so every PMOS current of the OTA, and their
* error reaches the output common mode through the CMFB. The branch is
* two units wide at 2 uA, the same density as the OTA's units, to halve
* the mismatch power of a single unit.
XN3  vbp    vbnc   nsrc   vss  sky130_fd_pr__nfet_01v8     w=4    l=1   m=2 mult=2 ad=1.16   as=1.16   pd=8.58 ps=8.58
XN4  nsrc   vbn    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=6   m=2 mult=2 ad=0.29   as=0.29   pd=2.58 ps=2.58
XP1  pref   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=2   m=2 mult=2 ad=1.16   as=1.16   pd=8.58 ps=8.58
XP2  vbp    vbpc   pref   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5 m=2 mult=2 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Cascode gate voltages
* ----------------------------------------------------------------------

* triode device leaves the PMOS loads 0.2 to 0.28 V
XN5  vbpc   vbn    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=6              ad=0.29   as=0.29   pd=2.58 ps=2.58
XP3  ptri   vbpc   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=2              ad=0.145  as=0.145  pd=1.58 ps=1.58
XP4  vbpc   vbpc   ptri   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5            ad=0.58   as=0.58   pd=4.58 ps=4.58

* triode device puts the sink drains at 0.35 to 0.44 V, about 0.2 V
* above the VDSAT of the sinks and 0.2 V below the lowest output
XP5  pcas   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=2              ad=1.16   as=1.16   pd=8.58 ps=8.58
XP6  vbnc   vbpc   pcas   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5            ad=0.58   as=0.58   pd=4.58 ps=4.58
XN6  vbnc   vbnc   ntri   vss  sky130_fd_pr__nfet_01v8     w=4    l=1              ad=1.16   as=1.16   pd=8.58 ps=8.58
XN7  ntri   vbnc   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=9              ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------

* With vbnc at 0 V all branches could rest at zero current. The bench
* current then lifts ibias, and this device pulls vbp down. Its source
* at vcmtop holds it below threshold in normal operation.
XN8  vbp    ibias  vcmtop vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4              ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------

* In standby the bench current is led to vss, which takes vbn, vbncm and
* the NMOS reference to about 30 mV, and vbp is pulled to vdd, which
* turns off every PMOS branch here and in the OTA. vcmtop then falls
* through its resistor. The start-up device has its gate on the clamped
* ibias, so it cannot fight the pull-up on vbp.
* L = 0.5 um keeps the clamp's leakage from the bench current in normal
* operation under 1 pA at ff_hot, and leaves 25 mV on ibias in standby.
XN9  ibias  standby vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5            ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP9  vbp    awake   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15           ad=0.29   as=0.29   pd=2.58 ps=2.58
XN10 awake  standby vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15           ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP10 awake  standby vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15           ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------
* Summing-node reference
* ----------------------------------------------------------------------

XP7  ptop   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=2   m=2 mult=2 ad=1.16   as=1.16   pd=8.58 ps=8.58
XP8  vcmtop vbpc   ptop   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5 m=2 mult=2 ad=0.58   as=0.58   pd=4.58 ps=4.58

* 2 uA into 125 kOhm of res_high_po gives 0.25 V
XR3  vcmtop vss    vss         sky130_fd_pr__res_high_po      w=0.35 l=125
XC3  vcmtop vss                sky130_fd_pr__cap_mim_m3_1     w=2.09 l=2.09 m=200 mult=200

.ends bias
