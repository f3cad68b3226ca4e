finegain startup: output common mode after a supply ramp from 0 V
* ======================================================================
* startup.sp  Whole stage, start-up from discharged capacitors
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice

* ----------------------------------------------------------------------
* Supply ramp and references that follow it
* ----------------------------------------------------------------------
* Every node starts at 0 V (uic), so every capacitor is discharged. The
* clock, the common-mode reference and the code bits scale with the
* supply, as they would on the chip.
vdd   vdd   0     pwl(0 0 10u {vdd})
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

* ----------------------------------------------------------------------
* Zero input at the common mode, code 15
* ----------------------------------------------------------------------
bip   vips  0     v = 0.5*v(vdd)
bin   vins  0     v = 0.5*v(vdd)
rip   vips  inp   2k
rin   vins  inn   2k
bbits gs    0     v = v(vdd)
rg0   gs    gain0 1k
rg1   gs    gain1 1k
rg2   gs    gain2 1k
rg3   gs    gain3 1k

vpd   pd    0     0

* Reset held through the supply ramp, as a power-on reset would
vreset resets 0   pwl(0 0 10u 0 10.001u {vdd})
rreset resets reset_n 1k

* ----------------------------------------------------------------------
* Stage and next stage
* ----------------------------------------------------------------------
xdut  vdd vss inp inn outp outn clk gain3 gain2 gain1 gain0 reset_n pd ibias vocm
+ strobe finegain
xnext vdd vss outp outn strobe holdp holdn bottomp bottomn next_stage

.control
set num_threads=1
save v(vdd) v(clks) v(vips) v(vins) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
+ v(outp) v(outn)
tran 1n 21u 0 10n uic
let vdd  = v(vdd)
let clk  = v(clks)
let vip  = v(vips)
let vin  = v(vins)
let g3   = v(xdut.code3)
let g2   = v(xdut.code2)
let g1   = v(xdut.code1)
let g0   = v(xdut.code0)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata startup.txt vdd clk vip vin g3 g2 g1 g0 outp outn
.endc
.end
