* ======================================================================
* supply_ramp.spice  Stage under test on a supply ramp, testbench
* ======================================================================

* ----------------------------------------------------------------------
* Supply ramp and references that follow it
* ----------------------------------------------------------------------
* Every node starts at 0 V (uic), so every capacitor is discharged. The
* clock, the common-mode reference and the code bits scale with the
* supply, as they would on the chip.
.param ramp_time = 10u
vdd   vdd   0     pwl(0 0 {ramp_time} {vdd})
vss   vss   0     0
* The bench current has the compliance of a mirror's output: it falls
* off within about 0.1 V of vdd. An ideal source drove ibias to 14 V
* early in the ramp, while the reference was still off, and stalled the
* simulation at ss_cold.
bibias vdd  ibias i = 5u*tanh(v(vdd, ibias)/0.05)
bvocm vocms 0     v = 0.9*v(vdd)/{vdd}
rvocm vocms vocm  500

vunit unit  0     pulse(1 0 600n 1n 1n 399n 1u)
bclk  clks  0     v = v(unit)*v(vdd)
rclk  clks  clk   50

* Reset held through the supply ramp, as a power-on reset would
vreset resets 0   pwl(0 0 {ramp_time} 0 {ramp_time + 1n} {vdd})
rreset resets reset_n 1k

* Power-down, low unless a deck sets pd_high = 1 after its include. It
* then falls at pd_fall, and follows the supply until then.
.param pd_high = 0
.param pd_fall = 1
vpdstep pdstep 0  pwl(0 {pd_high} {pd_fall} {pd_high} {pd_fall + 1n} 0)
bpd   pds   0     v = v(pdstep)*v(vdd)
rpd   pds   pd    1k

* ----------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------
xdut  vdd vss inp inn outp outn clk gain3 gain2 gain1 gain0 reset_n pd ibias vocm
+ strobe finegain
