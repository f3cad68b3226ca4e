* ======================================================================
* cmfb.spice  Switched-capacitor common-mode feedback
* ======================================================================

.subckt cmfb vdd vss outp outn vocm vbncm vcmfb p1 p1b p2 p2b hold

* ----------------------------------------------------------------------
* Sense capacitors
* ----------------------------------------------------------------------

* top plate on vcmfb keeps the bottom-plate parasitic on the outputs
XCcp  vcmfb        outp         sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=12 mult=12
XCcn  vcmfb        outn         sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=12 mult=12

* ----------------------------------------------------------------------
* Refresh capacitors
* ----------------------------------------------------------------------

* equal to Cc, so that a start-up error halves every cycle
XCrp  refreshgatep refreshoutp  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=12 mult=12
XCrn  refreshgaten refreshoutn  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=12 mult=12

* ----------------------------------------------------------------------
* Output-side switches
* ----------------------------------------------------------------------

* Near 0.9 V at ss_cold the lvt NMOS alone conducts, and at the top of
* the swing only the PMOS does, so the PMOS is made wide.
XS1n  refreshoutp  p1  vocm     vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1p  refreshoutp  p1b vocm     vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2n  refreshoutn  p1  vocm     vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2p  refreshoutn  p1b vocm     vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3n  refreshoutp  p2  outp     vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3p  refreshoutp  p2b outp     vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4n  refreshoutn  p2  outn     vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4p  refreshoutn  p2b outn     vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------
* Gate-side switches
* ----------------------------------------------------------------------

* Minimum size limits the charge kicked into vcmfb. Low-threshold devices
* keep them near 0.3 MOhm with vbncm at 0.71 V at ss_cold, where plain
* nfet_01v8 left a slow common-mode tail after each step.
XS5   refreshgatep p1  vbncm    vss  sky130_fd_pr__nfet_01v8_lvt     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6   refreshgaten p1  vbncm    vss  sky130_fd_pr__nfet_01v8_lvt     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS7   refreshgatep p2  vcmfb    vss  sky130_fd_pr__nfet_01v8_lvt     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS8   refreshgaten p2  vcmfb    vss  sky130_fd_pr__nfet_01v8_lvt     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Power-down hold and preset
* ----------------------------------------------------------------------

* hold is high in power-down and through the first sampling phase after
* it. The outputs then sit on vocm and vcmfb on vbncm, which the bias
* network pulls near vss in power-down, so the sinks are off. In the
* first sampling phase the same switches preset the sense capacitors as
* the settled loop holds them, because from a rail the loop would keep
* most of its error for several cycles.
* The vcmfb switch is a plain nfet_01v8. In normal operation its drain
* and source differ only by the loop's correction, and lvt would leak
* several times more onto vcmfb, where each nA costs 3 to 4 mV of
* common-mode error.
XS9   vcmfb        hold   vbncm    vss  sky130_fd_pr__nfet_01v8         w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* output holds, sized as the refresh switches on vocm
XS10n outp         hold   vocm     vss  sky130_fd_pr__nfet_01v8_lvt     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XS10p outp         holdb  vocm     vdd  sky130_fd_pr__pfet_01v8         w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
XS11n outn         hold   vocm     vss  sky130_fd_pr__nfet_01v8_lvt     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XS11p outn         holdb  vocm     vdd  sky130_fd_pr__pfet_01v8         w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58

XS12n holdb        hold   vss      vss  sky130_fd_pr__nfet_01v8         w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS12p holdb        hold   vdd      vdd  sky130_fd_pr__pfet_01v8         w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends cmfb
